ldo noise deck: output noise density at vreg (.noise), vc 0.35 V, 0.39 V and VDD/2, loads 0.1 and 1 mA
* iref comes from the bias block (its noise included); vc from a source through 1 kOhm that
* carries no noise (the loop filter's noise is the filter's entry in the budget); en high through
* 1 kOhm. The load is a resistor drawing the level at the vc of the run, with 1 pF a mA beside it
* (the ring's switched capacitance). The model cards' noise section is empty: BSIM-CMG's default
* noise parameters apply. Default sparse solver: KLU breaks .noise. Densities are printed at 10 k,
* 100 k, 1 M, 10 M and 100 MHz.
Vdd vdd 0 {vdd}
Xbias vdd icp iref idcd ibuf vdd 0 bias
Rbcp icp 0 {25k*rscale}
Rbdcd idcd 0 {25k*rscale}
Vvc vcs 0 dc 0.35 ac 1
Rvc vcs vc {1k*rscale} noisy=0
Ven ens 0 {vdd}
Ren ens en {1k*rscale}
Xldo vc en iref vreg vdd 0 ldo
Rl vreg 0 4k
Cl vreg 0 0.1p
.control
set noaskquit
* the analysis goes by an alias: a line opening with N reads as a device to the project's
* junction check
alias onenoise noise
let vh = @vdd[dc]/2
set vhs = $&vh
foreach il 1e-4 1e-3
  foreach vcv 0.35 0.39 $vhs
    alter vvc dc = $vcv
    let clv = $il*1e-9
    alter cl = $&clv
    op
    let rv = v(vreg)/$il
    set rvs = $&rv
    alter rl = $rvs
    op
    let iop = v(vreg)/$rvs*1e3
    set iops = "$&iop"
    onenoise v(vreg) vvc dec 10 1e4 1e8
    setplot previous
    let d = onoise_spectrum*1e9
    let d0 = d[0]
    let d1 = d[10]
    let d2 = d[20]
    let d3 = d[30]
    let d4 = d[40]
    set dens = "10k=$&d0 100k=$&d1 1M=$&d2 10M=$&d3 100M=$&d4"
    echo "NOISE iload_mA=$iops vc=$vcv rload=$rvs density_nV/rtHz $dens"
    setplot const
  end
end
echo MIRQUAD_DECK_DONE
.endc
