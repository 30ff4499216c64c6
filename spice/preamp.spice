.subckt preamp INP INN OUTP OUTN EQ PHI PRE VBP VCMO VBN VDDA VSS

* input pair and tail
* 8x the 2u/1u vbn diode, 40 uA
* Fingers of the diode's own width, because a single 16u finger mirrors 13x, not 8x.
xtail tail VBN VSS VSS sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* weak inversion at 20 uA, l=0.5u for output resistance and matching
xinp OUTN INP tail VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xinn OUTP INN tail VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* loads
* 8x the 0.5u/0.5u vbp replica in 0.5u fingers, 20 uA each
xloadp OUTP gate VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
xloadn OUTN gate VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u

* fixed cmfb capacitors, bottom plate on the load gates
* The cmloop bench reaches the load-gate net by its name, gate.
* 0.3 pF each, about 3x cc
xcfixp OUTP gate cap_cmim w=14.1u l=14.1u
xcfixn OUTN gate cap_cmim w=14.1u l=14.1u

* The outputs follow the load gates through the fixed capacitors above the loop's crossover,
* which leaves the cm loop gain near 1 there. This capacitor to vdda lowers that coupling.
* 0.8 pF, about the fixed and switched capacitors on both sides together
xcgate gate VDDA cap_cmim w=23u l=23u

* switched capacitors
* 0.1 pF, refreshed every clock
xccp ctopp cbotp cap_cmim w=8.1u l=8.1u
xccn ctopn cbotn cap_cmim w=8.1u l=8.1u

* cc on the references while phi is high
* transmission gates, pmos 4u because at ss and -40 C an nmos at 0.6 v is off
xs1tpn ctopp p1 VCMO VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1tpp ctopp p1b VCMO VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1tnn ctopn p1 VCMO VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1tnp ctopn p1b VCMO VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* nmos alone, vbp stays below vdda-0.45 v, 2u for the body effect at ss
xs1bp cbotp p1 VBP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1bn cbotn p1 VBP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cc across the fixed capacitors while phi is low
* same gate as the reference side
xs2tpn ctopp p2 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2tpp ctopp p2b OUTP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2tnn ctopn p2 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2tnp ctopn p2b OUTN VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* same as the reference side
xs2bp cbotp p2 gate VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2bn cbotn p2 gate VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cc bottom plates held at vbp in pre
* Vcmo rising at wake lifts the bottom plates above vdda through cc, where the nmos switches
* can't hold them.
* minimum, only holds the plates
xclampp cbotp preb VBP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclampn cbotn preb VBP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dummies on the amplifier side
* half of the switch beside them
xd2tpn OUTP p2b OUTP VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xd2tpp OUTP p2 OUTP VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2tnn OUTN p2b OUTN VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xd2tnp OUTN p2 OUTN VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2bp gate p2b gate VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2bn gate p2b gate VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* equalizer
* Sized for ss at -40 C, where an nmos at 0.6 v is off and the pmos carries the last
* millivolts. The update phase must clear a full saturated swing to below 1 mV.
xeqn OUTP EQ OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeqp OUTP eqb OUTN VDDA sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* pre-charge at wake
* nmos 4u holds the outputs near vcmo at ss, -40 C, while the load gates are still settling
xpreon OUTP PRE VCMO VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpreop OUTP preb VCMO VDDA sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpreon2 OUTN PRE VCMO VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpreop2 OUTN preb VCMO VDDA sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* The outputs rising to vcmo at wake push the load gates above vdda through the fixed capacitors,
* so the gate node needs a pmos to come back down to vbp within pre.
* transmission gate, 1.1 pF from 1.4 v to vbp in under 100 ns
* nmos 4u, because at ss and -40 C vbp sits near 0.45 v and the pmos is off
xpregn gate PRE VBP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpregp gate preb VBP VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The load gates float in power-down, because phi is low and nothing else holds them.
* This keeper ties them to vbp (then at vdda) once vcmo falls to 0 v, and is off in operation.
* long and narrow, so its leak in operation stays far below the cc conductance
xkeep gate VCMO VBP VDDA sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* non-overlapping phases
* Each nor takes the other phase after both of its inverters, so neither phase turns on
* until the other's nmos and pmos switches are both off.
* minimum logic
xphin phib PHI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xphip phib PHI VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* p1 = nor(phib, p2d)
xn1a p1 phib VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1b p1 p2d VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1a n1 phib VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1b p1 p2d n1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* p2 = nor(phi, p1d)
xn2a p2 PHI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2b p2 p1d VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2a n2 PHI VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2b p2 p1d n2 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* complements for the pmos switches, 2x for the 4u gates
xi1n p1b p1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi1p p1b p1 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xi2n p2b p2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi2p p2b p2 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* feedback copies, minimum
xd1n p1d p1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1p p1d p1b VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd2n p2d p2b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2p p2d p2b VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* drives the 8u equalizer gate
xien eqb EQ VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xiep eqb EQ VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* minimum, pre changes once a wake
xipn preb PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xipp preb PRE VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends preamp
