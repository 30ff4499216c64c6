* constant-vgs gate generator

.subckt bootstrap VIN VG TRACK VDDA VSS

* track inverter
xinvn trackb TRACK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sharp trackb, so late resets at once
xinvp trackb TRACK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x nmos for a balanced edge

* turn-on delay
* VG must not rise before the CDAC drivers have released the bottom plates, so the kick is delayed
* by a slow pull-up while the turn-off path stays fast. The long device keeps its gate on VSS and
* its channel formed, and lift is held by its own keeper while the switch opens, so late and lift
* stay within the rails. Once lateb has fallen, late is tied to VDDA rather than left on the slow
* path, where it settles for tens of ns and was seen a few mV above VDDA. Only gates hang on late,
* because a weakly held node facing base is lifted above VDDA whenever VIN rises.
xlatep lift VSS VDDA VDDA sg13_lv_pmos w=0.15u l=1.7u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow rise, lateb falls 2.1 ns after TRACK at ss
xlatekeep lift TRACK VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, takes the switch charge at turn-off
xlatesw late trackb lift VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, little charge into late
xlaten late trackb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, late falls within 0.1 ns
xlatehold late lateb VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, ties late to vdda once lateb has fallen

* release
* lateb is the NAND of late and TRACK, so it rises one gate after TRACK falls.
xlatebn1 lateb late between VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, falls within 0.1 ns
xlatebn2 between TRACK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair
xlatebp1 lateb late VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ only needs to hold lateb high
xlatebp2 lateb TRACK VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ turn-off edge into 6u of gates
xkickn kick lateb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives two small gates
xkickp kick lateb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x nmos, holds kick at vdda against base

* boost capacitor and its recharge
xcboost boost base cap_cmim w=20u l=20u $ 600 fF against about 90 fF of gate load
xbase base lateb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ overpowers xsense at turn-off, no wider or base outruns vg
xcharge VDDA VG boost boost sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharge tau about 3 ns at ss

* transfer to the gate
xtransfer VG gate boost boost sg13_lv_pmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ l=0.2u cuts the hold leakage 4x
xsense base VG VIN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lifts base to vin in about 0.3 ns

* transfer gate control
* The gate is released by kick rather than by TRACK, so it is held at VDDA through the delay and
* stays at base while base falls at turn-off. VG then follows the boost capacitor down before the
* transfer device opens.
xgateup gate kick VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small node, holds transfer off
xgatekick gate kick base VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so vg ramps after the cdac drivers are off
xgatehold gate VG base VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, keeps the ramp slow

* gate pull-down
* The stack node is held at VDDA while VG is boosted and returns to base rather than VSS, so it
* never falls faster than VG at turn-off. Both sides are switched by lateb, so VG is held low
* through the delay and is not precharged before the kick.
xcascode VG VDDA stack VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vg fall about 0.2 ns
xpulldown stack lateb base VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the cascode
xstackhold stack lateb VDDA VDDA sg13_lv_pmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so little of the vg ramp comes from vdda through the cascode

* wire loads
xwboost boost VSS cparasitic c=5f
xwbase base VSS cparasitic c=5f
xwgate gate VSS cparasitic c=2f
xwlate late VSS cparasitic c=2f
xwstack stack VSS cparasitic c=2f

.ends bootstrap
