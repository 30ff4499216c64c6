pyrwake tt: coherent near-Nyquist sine, whole converter on transistors
.include spice/bootstrap.spice
.include spice/cdac.spice
.include spice/preamp.spice
.include spice/latch.spice
.include spice/comparator.spice
.include spice/trim_bias.spice
.include spice/pyrwake.spice
.include benches/harness.spice

* 29 cycles in 64 samples at 2 MS/s, -0.5 dBFS
.param tclk = {1/48e6}
.param fin = {29/64*2e6}
.param amplitude = {0.5*10**(-0.5/20)}
.param ten = {10n + 1.75*tclk}

vclk clk_src 0 pulse(0 {vddd} 10n 200p 200p {tclk/2-200p} {tclk})
ven en_src 0 pwl(0 0 {ten} 0 {ten+200p} {vddd})
vip vip_src 0 sin(0.5 {amplitude} {fin})
vin vin_src 0 sin(0.5 {-amplitude} {fin})

* chgtol 1e-14, the simulator's default: at 1e-13 the run stopped with "timestep too small" at 17.45 us,
* as 1 to 4 of 120 trim runs did
.option method=gear reltol=1e-3 chgtol=1e-14 rshunt=1e12
* xtrtol chosen on figures, see doc/design_notes.md
.option xtrtol=7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save drdy dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xdut.toprst
+ xdut.vgt xdut.vgp xdut.vgn xdut.topp xdut.topn vinp vinn xdut.vcmi
tran 1n 33.0u
rusage everything
* largest gate-to-terminal voltage of the top-plate and input switches, on the simulator's own time points
let gap_topp = v(xdut.vgt) - v(xdut.topp)
meas tran stress_topp max gap_topp
let gap_topn = v(xdut.vgt) - v(xdut.topn)
meas tran stress_topn max gap_topn
let gap_vcmi = v(xdut.vgt) - v(xdut.vcmi)
meas tran stress_vcmi max gap_vcmi
let gap_inp = v(xdut.vgp) - v(vinp)
meas tran stress_inp max gap_inp
let gap_inn = v(xdut.vgn) - v(vinn)
meas tran stress_inn max gap_inn
let worst = stress_topp
if stress_topn > worst
  let worst = stress_topn
end
if stress_vcmi > worst
  let worst = stress_vcmi
end
if stress_inp > worst
  let worst = stress_inp
end
if stress_inn > worst
  let worst = stress_inn
end
echo "switch_stress_v = $&worst"
linearize
wrdata tt.txt drdy dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xdut.toprst
+ xdut.vgt xdut.vgp xdut.vgn xdut.topp xdut.topn vinp vinn xdut.vcmi
.endc
.end
