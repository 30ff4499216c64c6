* constant-vgs gate generator

.subckt bootstrap VIN VG TRACK VDDA VSS

* track inverter
xinvn trackb TRACK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives two 1-2u gates
xinvp trackb TRACK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x nmos for a balanced edge

* turn-on delay
* VG must not rise before the CDAC drivers have released the bottom plates, so the kick is delayed
* by a slow inverter while the turn-off path stays fast. The delay is set by a capacitor rather than
* a long channel, whose charge pulled late 0.2 V below VSS when it turned on.
xlaten late trackb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fast fall releases the kick at once
xlatep late trackb VDDA VDDA sg13_lv_pmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow rise, 1.5 ns at ss
xclate late VSS cap_cmim w=2.6u l=2.6u $ 10 fF, sets the delay

* boost capacitor and its recharge
xcboost boost base cap_cmim w=20u l=20u $ 600 fF against about 90 fF of gate load
xbase base trackb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ returns base to vss within a few ns
xcharge VDDA feed boost boost sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharge tau about 3 ns at ss

* transfer to the gate
* VG is charged through a resistor, so the switches close over a few ns. The top-plate switches then
* close on plates that the MSB-trial code has moved by up to 0.5 V, and the input switches close after
* the CDAC's first-phase switches have brought the bottom plates to the input. xcharge is gated from
* the near end so that it stays off while VG lags.
xtransfer feed gate boost boost sg13_lv_pmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ l=0.2u cuts the hold leakage 4x
xramp feed VG VSS rhigh w=0.5u l=15u $ about 45 kohm, vg rise 1 to 4 ns with the switch load
xsense base VG VIN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lifts base to vin in about 0.3 ns

* transfer gate control
xgateup gate TRACK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small node, holds transfer off
xgatekick gate late base VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so vg ramps after the cdac drivers are off
xgatehold gate VG base VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, keeps the ramp slow

* gate pull-down
* While VG is high the stack node is lifted towards VDDA by a device gated by VG itself. A floating
* stack node would leave VIN + Vth across the cascode, and a node lifted from TRACK would precharge
* VG through the cascode before the CDAC drivers are off.
xcascode VG VDDA stack VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ vg fall 0.4 to 0.6 ns at ss
xpulldown stack trackb VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ weaker than the cascode, so stack falls with vg
xstackhold VDDA VG stack VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, only holds a node

* wire loads
xwboost boost VSS cparasitic c=5f
xwbase base VSS cparasitic c=5f
xwgate gate VSS cparasitic c=2f
xwfeed feed VSS cparasitic c=2f
xwlate late VSS cparasitic c=2f
xwstack stack VSS cparasitic c=2f

.ends bootstrap
