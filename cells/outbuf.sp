* outbuf: output buffer of mirquad's write clock.
* in   corrected clock from dcc
* out  ck_wr: 10 fF of wire plus one kit BUFx4_ASAP7_75t_R input (about 0.5 fF) and the dcd input
* Two inverters, same polarity. The last stage gives 10-90 % edges <= 20 ps into ~12 fF at ss_hot:
* I = C*dV/dt = 12 fF * 0.53 V / 20 ps ~ 320 uA, 12 slvt fins at ~30 uA/fin (ss_hot, Vds 0.35);
* 12 fins measured 23.4 ps at ss_hot (self-loading and the slow input), so the last stage has 16.
* P/N fins 5/4 follow the gmid table's 34/42 uA per fin, so rise and fall match and duty is kept.
* Budget: part of DCC + outbuf + dcd 1.2 mW at 3 GHz, tt.
* Measured, benches/dev/dcc_tb.sp, 10-90 % edges at ck_wr: tt 12.9/12.9 ps, 22.4 uW; ss_hot
* 18.6 ps rise / 17.6 ps fall, 20.6 uW. With the earlier 12/15-fin last stage: ff_cold 12.3/12.8 ps,
* ss_hot 23.4/21.9 ps (over the limit; docs/notes/dcc-outbuf-edges.md). 4 transistors.
.subckt outbuf in out vdd vss
N1 mid in vss vss nmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07 $ fan-out ~3.2 to the last stage, light load on dcc
NP1 mid in vdd vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07 $ P/N 6/5 for equal rise and fall
N2 out mid vss vss nmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07 $ ~320 uA for a 20 ps edge into 12 fF at ss_hot, plus margin (12 fins gave 23 ps)
NP2 out mid vdd vdd pmos_slvt l=20n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=1.148e-06 pdej=1.148e-06 $ P/N 20/16, as above
Cw_mid mid vss {cw*cscale}
.ends outbuf
