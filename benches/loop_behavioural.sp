mirquad development loop: behavioural PFD, charge pump, ring and divider
* The loop plan's filter (R2 856 ohm, C2 200 pF, C1 5.9 pF, R3 680 ohm, C3 1.47 pF) around an
* XSPICE tri-state PFD with a 40 ps reset, a 40 uA pump, a 12 GHz/V oscillator at 3.0 GHz for
* 0.35 V and a divide-by-12. A development deck only: none of this stands in the IP.
* The reference steps by 50 ps at 602 ns; the script checks lock over the last 10 cycles.
.param icp=40u r2b=856 c2b=200p c1b=5.9p r3b=680 c3b=1.47p tstep=602n step=50p
Vr1 r1 0 pulse(0 1 1n 10p 10p 1.99n 4n)
Vr2 r2 0 pulse(0 1 {1n+step} 10p 10p 1.99n 4n)
Bref refa 0 V = time < tstep ? v(r1) : v(r2)
Aref [refa] [refd] adc1
.model adc1 adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
Avco vcb vcod osc1
.model osc1 d_osc(cntl_array=[0 0.35 0.7] freq_array=[1e6 3.0e9 7.2e9] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
Adiv vcod divd div12
.model div12 d_fdiv(div_factor=12 high_cycles=6 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
Aup one refd zer rst up upn dff1
Adn one divd zer rst dn dnn dff1
.model dff1 d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12
+ fall_delay=1e-12)
Aand [up dn] rst and1
.model and1 d_and(rise_delay=40e-12 fall_delay=40e-12 input_load=1e-15)
Aone one tie1
.model tie1 d_pullup
Azer zer tie0
.model tie0 d_pulldown
Abr [up dn divd vcod] [upa dna diva outa] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=5e-12 t_fall=5e-12)
Bcp 0 vfb I = {icp}*(v(upa)-v(dna))
R2 vfb n2b {r2b}
C2 n2b 0 {c2b}
C1 vfb 0 {c1b}
R3 vfb vcb {r3b}
C3 vcb 0 {c3b}
.ic v(vfb)=0.35 v(n2b)=0.35 v(vcb)=0.35
.tran 1p 900n uic
.control
set filetype=binary
run
write loop_behavioural.raw v(refa) v(diva) v(outa) v(vcb)
echo MIRQUAD_DECK_DONE
.endc
