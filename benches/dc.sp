pyrwake dc: twelve code centres, extremes back to back, then eight levels across mid-scale, whole converter on transistors
.include spice/bootstrap.spice
.include spice/cdac.spice
.include spice/preamp.spice
.include spice/latch.spice
.include spice/comparator.spice
.include spice/trim_bias.spice
.include spice/pyrwake.spice
.include benches/harness.spice

* level k is applied in the middle of the conversion before the one that samples it
.param tclk = {1/48e6}
.param vicm = 0.5
.param ten = {10n + 1.75*tclk}
.param tfirst = {10n + 2*tclk}
.param vd0 = {(((5+0.5)/512)-1)*vref}
.param vd1 = {(((1018+0.5)/512)-1)*vref}
.param vd2 = {(((128+0.5)/512)-1)*vref}
.param vd3 = {(((896+0.5)/512)-1)*vref}
.param vd4 = {(((256+0.5)/512)-1)*vref}
.param vd5 = {(((768+0.5)/512)-1)*vref}
.param vd6 = {(((384+0.5)/512)-1)*vref}
.param vd7 = {(((640+0.5)/512)-1)*vref}
.param vd8 = {(((500+0.5)/512)-1)*vref}
.param vd9 = {(((523+0.5)/512)-1)*vref}
.param vd10 = {(((511+0.5)/512)-1)*vref}
.param vd11 = {(((512+0.5)/512)-1)*vref}
* eight levels a quarter of an LSB apart across the mid-scale transitions, for the converter's offset
.param vd12 = {-0.875*vref/512}
.param vd13 = {-0.625*vref/512}
.param vd14 = {-0.375*vref/512}
.param vd15 = {-0.125*vref/512}
.param vd16 = {0.125*vref/512}
.param vd17 = {0.375*vref/512}
.param vd18 = {0.625*vref/512}
.param vd19 = {0.875*vref/512}

vclk clk_src 0 pulse(0 {vddd} 10n 200p 200p {tclk/2-200p} {tclk})
ven en_src 0 pwl(0 0 {ten} 0 {ten+200p} {vddd})
vip vip_src 0 pwl(0 {vicm+vd0/2}
+ {tfirst+56*tclk} {vicm+vd0/2} {tfirst+56*tclk+1n} {vicm+vd1/2}
+ {tfirst+80*tclk} {vicm+vd1/2} {tfirst+80*tclk+1n} {vicm+vd2/2}
+ {tfirst+104*tclk} {vicm+vd2/2} {tfirst+104*tclk+1n} {vicm+vd3/2}
+ {tfirst+128*tclk} {vicm+vd3/2} {tfirst+128*tclk+1n} {vicm+vd4/2}
+ {tfirst+152*tclk} {vicm+vd4/2} {tfirst+152*tclk+1n} {vicm+vd5/2}
+ {tfirst+176*tclk} {vicm+vd5/2} {tfirst+176*tclk+1n} {vicm+vd6/2}
+ {tfirst+200*tclk} {vicm+vd6/2} {tfirst+200*tclk+1n} {vicm+vd7/2}
+ {tfirst+224*tclk} {vicm+vd7/2} {tfirst+224*tclk+1n} {vicm+vd8/2}
+ {tfirst+248*tclk} {vicm+vd8/2} {tfirst+248*tclk+1n} {vicm+vd9/2}
+ {tfirst+272*tclk} {vicm+vd9/2} {tfirst+272*tclk+1n} {vicm+vd10/2}
+ {tfirst+296*tclk} {vicm+vd10/2} {tfirst+296*tclk+1n} {vicm+vd11/2}
+ {tfirst+320*tclk} {vicm+vd11/2} {tfirst+320*tclk+1n} {vicm+vd12/2}
+ {tfirst+344*tclk} {vicm+vd12/2} {tfirst+344*tclk+1n} {vicm+vd13/2}
+ {tfirst+368*tclk} {vicm+vd13/2} {tfirst+368*tclk+1n} {vicm+vd14/2}
+ {tfirst+392*tclk} {vicm+vd14/2} {tfirst+392*tclk+1n} {vicm+vd15/2}
+ {tfirst+416*tclk} {vicm+vd15/2} {tfirst+416*tclk+1n} {vicm+vd16/2}
+ {tfirst+440*tclk} {vicm+vd16/2} {tfirst+440*tclk+1n} {vicm+vd17/2}
+ {tfirst+464*tclk} {vicm+vd17/2} {tfirst+464*tclk+1n} {vicm+vd18/2}
+ {tfirst+488*tclk} {vicm+vd18/2} {tfirst+488*tclk+1n} {vicm+vd19/2})
vin vin_src 0 pwl(0 {vicm-vd0/2}
+ {tfirst+56*tclk} {vicm-vd0/2} {tfirst+56*tclk+1n} {vicm-vd1/2}
+ {tfirst+80*tclk} {vicm-vd1/2} {tfirst+80*tclk+1n} {vicm-vd2/2}
+ {tfirst+104*tclk} {vicm-vd2/2} {tfirst+104*tclk+1n} {vicm-vd3/2}
+ {tfirst+128*tclk} {vicm-vd3/2} {tfirst+128*tclk+1n} {vicm-vd4/2}
+ {tfirst+152*tclk} {vicm-vd4/2} {tfirst+152*tclk+1n} {vicm-vd5/2}
+ {tfirst+176*tclk} {vicm-vd5/2} {tfirst+176*tclk+1n} {vicm-vd6/2}
+ {tfirst+200*tclk} {vicm-vd6/2} {tfirst+200*tclk+1n} {vicm-vd7/2}
+ {tfirst+224*tclk} {vicm-vd7/2} {tfirst+224*tclk+1n} {vicm-vd8/2}
+ {tfirst+248*tclk} {vicm-vd8/2} {tfirst+248*tclk+1n} {vicm-vd9/2}
+ {tfirst+272*tclk} {vicm-vd9/2} {tfirst+272*tclk+1n} {vicm-vd10/2}
+ {tfirst+296*tclk} {vicm-vd10/2} {tfirst+296*tclk+1n} {vicm-vd11/2}
+ {tfirst+320*tclk} {vicm-vd11/2} {tfirst+320*tclk+1n} {vicm-vd12/2}
+ {tfirst+344*tclk} {vicm-vd12/2} {tfirst+344*tclk+1n} {vicm-vd13/2}
+ {tfirst+368*tclk} {vicm-vd13/2} {tfirst+368*tclk+1n} {vicm-vd14/2}
+ {tfirst+392*tclk} {vicm-vd14/2} {tfirst+392*tclk+1n} {vicm-vd15/2}
+ {tfirst+416*tclk} {vicm-vd15/2} {tfirst+416*tclk+1n} {vicm-vd16/2}
+ {tfirst+440*tclk} {vicm-vd16/2} {tfirst+440*tclk+1n} {vicm-vd17/2}
+ {tfirst+464*tclk} {vicm-vd17/2} {tfirst+464*tclk+1n} {vicm-vd18/2}
+ {tfirst+488*tclk} {vicm-vd18/2} {tfirst+488*tclk+1n} {vicm-vd19/2})

.option method=gear reltol=1e-3 chgtol=1e-13 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save drdy dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xdut.vgt xdut.topp xdut.topn xdut.vcmi
+ xdut.vgp xdut.vgn vinp vinn
tran 1n 10.99u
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
wrdata dc.txt drdy dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xdut.vgt xdut.topp xdut.topn xdut.vcmi
.endc
.end
