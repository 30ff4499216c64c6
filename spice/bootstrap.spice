* constant-vgs gate generator

.subckt bootstrap VIN VG TRACK VDDA VSS

* track inverter
xinvn trackb TRACK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives two 1-2u gates
xinvp trackb TRACK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x nmos for a balanced edge

* turn-on delay
* VG must not rise before the CDAC drivers have released the bottom plates, so the kick is delayed
* by a slow inverter while the turn-off path stays fast.
xlaten late trackb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fast fall releases the kick at once
xlatep late trackb VDDA VDDA sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow rise, 1.5 ns at ss

* boost capacitor and its recharge
xcboost boost base cap_cmim w=20u l=20u $ 600 fF against about 90 fF of gate load
xbase base trackb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ returns base to vss within a few ns
xcharge VDDA VG boost boost sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharge tau about 3 ns at ss

* transfer to the gate
xtransfer VG gate boost boost sg13_lv_pmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ l=0.2u cuts the hold leakage 4x
xsense base VG VIN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lifts base to vin in about 0.3 ns

* transfer gate control
xgateup gate TRACK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small node, holds transfer off
xgatekick gate late base VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so vg ramps after the cdac drivers are off
xgatehold gate VG base VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, keeps the ramp slow

* gate pull-down
* While VG is high the stack node is lifted towards VDDA by a device gated by VG itself. A floating
* stack node would leave VIN + Vth across the cascode, and a node lifted from TRACK would precharge
* VG through the cascode before the CDAC drivers are off.
xcascode VG VDDA stack VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vg fall about 0.2 ns
xpulldown stack trackb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the cascode
xstackhold VDDA VG stack VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, only holds a node

* wire loads
xwboost boost VSS cparasitic c=5f
xwbase base VSS cparasitic c=5f
xwgate gate VSS cparasitic c=2f
xwlate late VSS cparasitic c=2f
xwstack stack VSS cparasitic c=2f

.ends bootstrap
