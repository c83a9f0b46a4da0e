mirquad div_tb: divider chain, N = 8 and 13 at 1.0, 3.0 and 5.5 GHz input
* The transient starts from zero (uic): the chain's DC point has nodes held by leakage alone and
* does not converge at every corner. The first output periods are left out of the checks. The
* input clock comes from a 15 ps-edge pulse through two kit inverters (INVx1 then INVx2, so
* the chain sees a full-rail edge of about 20 ps as from the phase buffer). The program bits come
* from DC sources through kit inverters. out carries the PFD's input (about 1 fF, here a kit INVx1)
* plus 2 fF of wire. The chain has its own supply (Vddd) for the current.
.include kitcells.sp
.param fck=3e9 kb0=0 kb1=0 kb2=0
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vdd}
Vh   vhalf 0 {vdd/2}
Vck  ckin 0 pulse({vdd} 0 0 15p 15p {0.5/fck-15p} {1/fck})
Xd1 0 vdd ckin ckb INVx1_ASAP7_75t_R
Xd2 0 vdd ckb  ck  INVx2_ASAP7_75t_R
Vb0 b0in 0 {vdd*(1-kb0)}
Vb1 b1in 0 {vdd*(1-kb1)}
Vb2 b2in 0 {vdd*(1-kb2)}
Xb0 0 vdd b0in n0 INVx1_ASAP7_75t_R
Xb1 0 vdd b1in n1 INVx1_ASAP7_75t_R
Xb2 0 vdd b2in n2 INVx1_ASAP7_75t_R
Xdut ck n0 n1 n2 vddd out vddd 0 div
Cwire out 0 2f
Xpfd 0 vdd out pfdin INVx1_ASAP7_75t_R
.options method=trap
.control
set noaskquit
let nfail = 0
foreach nn 8 13
  if $nn = 8
    alterparam kb0=0
    alterparam kb1=0
    alterparam kb2=0
  else
    alterparam kb0=1
    alterparam kb1=0
    alterparam kb2=1
  end
  foreach ff 1e9 3e9 5.5e9
    alterparam fck=$ff
    reset
    let nd = $nn
    let fv = $ff
    let tp = nd/fv
    let tstop = 7*tp
    let tmax = 1e-12
    tran $&tmax $&tstop 0 $&tmax uic
    let vh = v(vhalf)[length(v(vhalf))-1]
    meas tran r2 when v(out)=$&vh rise=2
    meas tran r3 when v(out)=$&vh rise=3
    meas tran r4 when v(out)=$&vh rise=4
    meas tran r5 when v(out)=$&vh rise=5
    meas tran r6 when v(out)=$&vh rise=6
    let r2v = r2
    meas tran f2 when v(out)=$&vh fall=1 td=$&r2v
    let p1 = (r3-r2)/tp
    let p2 = (r4-r3)/tp
    let p3 = (r5-r4)/tp
    let p4 = (r6-r5)/tp
    let tol = 0.25/nd
    let ok = abs(p1-1) lt tol and abs(p2-1) lt tol and abs(p3-1) lt tol and abs(p4-1) lt tol
    let duty = (f2-r2)/(r3-r2)
    if ok eq 0
      let nfail = nfail + 1
    end
    echo DIV N=$nn fck=$ff ok=$&ok periods/(N*Tin)= $&p1 $&p2 $&p3 $&p4 duty=$&duty
    if $ff = 3e9
      meas tran iavg avg i(vddd) from=r2 to=r6
      let iua = -iavg*1e6
      let pw = -iavg*v(vddd)[length(v(vddd))-1]*1e3
      echo DIV N=$nn fck=3e9 supply_current_uA= $&iua power_mW= $&pw
    end
  end
end
echo DIV failures= $&nfail
echo MIRQUAD_DECK_DONE
.endc
.end
