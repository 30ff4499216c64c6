# Design notes

Each entry is a failure met while building the converter, with its cause and the fix taken. Figures name
the deck and corner that showed them. All come from schematic simulations.

## Whole converter and benches

- **Controller co-simulation hung.** ngspice's d_cosim with Icarus never advanced once the controller had 33
  output bits (a scratch deck with 32 outputs ran, 33 did not, with no message). PHI is now made outside the
  controller by a kit AND2 of CLK and EN, which leaves 32 outputs.
- **Controller saw two edges per clock.** An adc_bridge with in_low below in_high passes through an unknown
  state, which Verilog takes as two edges. Every bridge now has one threshold at VDDD/2.
- **Top plates started at +0.48 V and -0.34 V instead of 0 V.** The bridges read the controller's outputs as
  unknown in the operating point and set them to their reset values 5 ps later, so the bottom plates moved
  and kicked the floating top plates (startup, tt). EQ, TRIM4 and D9, which reset high, now leave the
  co-simulation inverted and pass an inverting kit cell, and the bridges map unknown to low, so the operating
  point already holds the reset state. `rshunt=1e12` gives the floating top plates their DC level.
- **Preamp output common mode fell to 0.14 V after PRE.** The outputs rising to VCMO at wake pushed the load
  gates to 1.39 V through the fixed CMFB capacitors, and the 0.5 um NMOS pre-charge switch could not bring them
  back to VBP within PRE, so the fixed capacitors kept the wrong charge (startup, tt). The gate pre-charge is
  now a transmission gate, and the common mode leaves PRE at 0.589 V against VCMO at 0.593 V.
- **Simulation time.** The PSP devices cost about 5 us each per Newton iteration, so the time per clock grows
  with the device count and the number of time points. reltol 1e-4 to 1e-3 and chgtol 1e-13 cut the time
  points of a trim sample from 19314 to 8774 and moved its offsets by less than 3 uV (trim, tt, sample 1).
  chgtol 1e-12 was tried and rejected: the offset before trim moved from 0.61 mV to 0.04 mV.
- **Output pins carried no load worth simulating.** DOUT and DRDY leave the co-simulated controller through
  its bridges, so the kit buffers that drove and loaded them only added devices. They were removed.
- **Two of 40 trim samples stopped with "timestep too small".** The bench DAC summed u() steps of the bit
  levels, so the top plates jumped within one time point. It is now linear in the bit levels and follows the
  bridges' 100 ps edges (trim, tt).
- **Two of 120 trim samples at ss still stopped with "timestep too small"** after the bench DAC was made
  smooth (samples 17 and 38). abstol 1e-11 in the trim deck lets both finish, and a run of sample 17 with a
  0.5 ns step limit instead gave the same offsets to 0.1 uV.
- **The start-up figure counted the latch kickback.** `cm_settle_ns` was the last time the output common mode
  left its 10 mV band, and every strobe kicks the preamp outputs by more than that, so the figure was the
  record's end. The common mode and VCMI are now read once a clock, 0.5 ns before CLK rises, at the end of
  the update phase where the CM loop has refreshed.
- **Icarus 13 reads `$isunknown` of a concatenation as 1.** The controller bench reduces with XOR instead.
- **ngspice's `linearize` takes vectors, not a step.** The grid is the transient's own step.

## CDAC and bootstrap

- **No DC path for floating top plates and the cross-coupled driver logic.** The operating point failed in
  the block bench until `rshunt` was set.
- **VG rose 0.4 ns after TRACK, before the drivers let go**, shorting VIN to VREFN through the switch. A slow
  inverter and a weak kick device now delay VG by about 1.5 ns, and the driver turn-off path is stronger.
- **Power-down logic leakage was 192 nA at ff.** Logic PMOS at L = 0.2 um and 0.2 um NOR3 NMOS brought it to
  89 nA.
- **The 2 um transfer PMOS leaked 16 nA in hold.** It is now 3/0.2 um.
- **The bootstrap pull-down cascode node floated** and left VIN + Vth across the cascode. An NMOS gated by VG
  now holds that node near VDDA. A first try with a PMOS gated by TRACKB pre-charged VG to 0.5 V while the
  drivers were still on.
- **The switch stress was read on a 1 ns grid**, which the track-start kick outlasts by little, so
  `switch_stress_v` could read low. The decks now take the maximum over the simulator's own time points.
- **The track-start kick reached 1.50 V gate-to-drain on 2 um top switches at ff.** 4 um switches bring it to
  1.47 V. It is not solved (see the design review, C1).

## Preamplifier and latch

- **A single 16 um tail finger mirrored 13.3 times the 2/1 um VBN diode** because of the kit's width
  dependence. The tail is 8 fingers of 2 um and the loads 8 fingers of 0.5 um, matching their bias devices.
- **Input pair at L = 0.2 um had gm/gds near 8 at ff.** It is 20/0.5 um.
- **The equalizer left 17 mV after a saturating step at ss**, because an NMOS at 0.6 V is off at -40 C. It is a
  transmission gate with an 8 um PMOS.
- **0.5 um gate-side Cc switches left the Cc plates 150 mV apart through the update phase at ss.** They are
  2 um with 1 um dummies.
- **CM loop phase margin was 44 degrees at tt**, because the outputs follow the load gates through the fixed
  capacitors above crossover. A 0.8 pF capacitor from the load gates to VDDA gives 68.6 degrees.
- **The non-overlap generator let one phase's NMOS switch on while the other's PMOS was still on.** Each NOR
  now takes the other phase after both of its inverters.

## Trim and bias

- **The output common mode fell 15 to 18 mV when PRE ended.** The loads carry the trim units' common-mode
  current as well as the pair's, 16 units a side, and the VBP replica carried only the pair's share, so the
  pre-charge switches had supplied the difference (startup, tt). Both replicas now sink trim-unit copies in
  the same ratio, and the common mode stays within 3 mV of its PRE level.
- **VCMI and VCMO crept by 6 mV for 400 ns after PRE.** The static buffers ran on 0.6 uA, a time constant of
  about 190 ns on their decoupling and the top plates. Their static tails are now 5 uA.
- **Not solved: the references are kicked when PRE ends.** VCMO rises about 45 mV and VCMI about 13 mV for
  some 60 ns after the boosted tails turn off, which puts `cm_startup` at 317 ns and `vcmi_startup` at 400 ns
  (startup, tt). Turning the boosted tails off over 20 ns and running VCMO without a boost were tried; neither
  moved the figures, and the second made the trim at ss worse, so neither was kept.
- **The trim search at ss, -40 C ended on 15 or 16 with up to 4 mV left.** The preamp outputs sat 100 mV
  below VCMO at the end of PRE, because the 1 um NMOS pre-charge switch at 0.54 V is nearly off there while
  the load gates are still settling. The fixed CMFB capacitors then took the wrong charge, and the output
  common mode crept up through the whole search, so the latch offset moved under it (trim, ss, samples 1,
  4 and 7). The NMOS pre-charge switches are now 4 um, and samples 1 to 5 at ss end within 0.3 mV.
- **A PMOS flipped-voltage follower for VCMI put its input device in triode** and drew 7.5 uA instead of
  0.8 uA. Both references use current-mirror amplifier buffers whose tail rises during PRE.
- **A narrow 0.4/1 um NMOS mirror moved the rail and Iu by 25 % over corners.** Five 2/1 um VBN copies in
  series give 0.178, 0.189 and 0.200 of 5 uA.
- **The trim bias line charged 1.6 pF of unit gates from 0.72 uA**, so Iu was 25 % low in the first trial.
  Units are 0.2/10 um and the bias line carries 1.44 uA.

## Crossings of the ranges

The short benches were run once outside CI at ss, -40 C with 1.32 V, and at ff, 105 C with 1.08 V
(schematic, nominal die). The CM loop keeps 69.5 and 69.6 degrees. At ss with 1.32 V the trim leaves 0.02 mV
and the output common mode settles in 192 ns. At ff with 1.08 V the trim ends on 15 instead of 16 and leaves
1.19 mV, one step off, so the rounding does not hold there; the cause is not found yet. The start-up misses
there as at tt (317 ns). Passives against transistors and the input common-mode range are not run yet.
