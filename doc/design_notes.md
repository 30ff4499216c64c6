# Design notes

Each entry is a failure met while building the converter, with its cause and the fix taken. Figures name
the deck and corner that showed them. They come from schematic simulations unless an entry says that the
extracted comparator core (preamp and latch drawn, capacitance only) was simulated.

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
- **The wake row was judged on one wake when the other gave no valid first code.** The bench post gave no wake
  time for a wake whose first code was more than 2 LSB from the input, so the row was judged on the other wake
  alone. At ss the first code after the one-clock EN drop was 252 where the input gave 255 (wake, chgtol
  1e-13, extracted core, in a CI run stopped early, before this change), and the row would still have passed
  on the first wake. The post now gives the time to the first code within 2 LSB of each wake and voids the run
  when a wake has none. The record runs to 3.95 us, one conversion more after the second wake. At chgtol 1e-13
  the ss run then stopped with "timestep too small" at 3.89 us, so the wake deck runs at 1e-14, at about 7.8
  min a corner. There every first code is within 2 LSB, the ss re-wake at 252 against 254, and the wake time
  is 1.422 us at every corner (wake, the three corners, extracted core). The code of that re-wake moved by one
  between the two tolerances, so it has little margin.
- **The start-up figure counted the latch kickback.** `cm_settle_ns` was the last time the output common mode
  left its 10 mV band, and every strobe kicks the preamp outputs by more than that, so the figure was the
  record's end. The common mode and VCMI are now read once a clock, 0.5 ns before CLK rises, at the end of
  the update phase where the CM loop has refreshed.
- **The dc bench stopped with "timestep too small" at ff (1.41 us) and the tt sine at 5.66 us** after an NMOS was
  added beside each Cc bottom-plate clamp. Removing either that NMOS or the 4 um load-gate pre-charge NMOS let
  the dc run finish, so the failure is numerical and sits on a knife edge. The NMOS clamps were dropped (dc, ff,
  runs to 1.5 us in copies of the deck).
- **The converter's own offset was not measured.** Code centres hide errors under 0.5 LSB. The dc bench now
  ends with eight levels a quarter of an LSB apart across mid-scale, and `converter_offset_mv` is the mean of
  code + 0.5 - level, within 1/8 LSB of the offset for an ideal staircase. It reads -0.125, 0 and +0.125 LSB
  (0.24, 0 and 0.24 mV) at tt, ss and ff, with one code of eight off the staircase at tt and ff, a decision
  that depends on the conversion before it (dc, schematic core). The +1 LSB seen at ff earlier came with a
  trim line that was still settling during the search (see below).
- **The trim code differed between the two wakes at tt** (15, then 16 after a one-clock EN drop), while ff
  (15, 15) and ss (16, 16) repeat (wake, extracted core). The wake bench now prints the trim code of each wake.
  The likely cause is the latch's memory (see the trim section). A clear of the latch state between
  decisions made both wakes end on 16 at tt and at ss and on 15 at ff (wake, extracted core, copies of the
  deck), but it was not kept.
- **The power-down current rose from 0.71 to 0.90 uA at ff** when the VCMO and VCMI buffers got static tails of
  three fingers and the bias rail became one VBN copy, because each of those was a single off NMOS from a node
  at VDDA. Each now has a series switch gated by EN, and trim_bias alone leaks 120 nA against 106 nA before
  (operating point, ff, EN low). The pd bench averages two windows, 400 to 600 ns and 1400 to 1600 ns after EN
  falls, and gives its figures only if they agree within 5 % and 10 nA.
- **xtrtol, bench by bench.** ngspice lowers trtol to 1 whenever XSPICE devices are present, and
  `.option xtrtol` sets it back. The tt sine with xtrtol=7 took 31.8 min against 42.0 min without (tt,
  the two runs differ in the CDAC and the comparator as well, so the codes are not compared). The wake bench kept
  the same codes at tt with it and took about a third less (wake, tt, the build before this one), so both decks
  set it. One trim sample at tt with
  it moved the offset before trim from 4.10 to 3.54 mV and after trim from 0.25 to 0.03 mV (trim, tt, sample
  36, extracted core), more than the trim bench should shift, so the trim and dc decks run without it.
- **xtrtol 7 was tried again on the trim and dc decks, and rejected.** On the trim deck at chgtol 1e-14 it
  kept all 40 codes at tt with 40 % less CPU, but at ff 2 of 40 runs stopped with "timestep too small" and
  sample 14 ended on 15 with 1.16 mV left where xtrtol 1 gives 16 and 0.05 mV (trim, tt and ff, 40 samples,
  extracted core, copies of the deck). On the dc deck it cut the time points from 49000 to 33000 but read the
  switch stress 40 mV lower at every corner, since fewer points fall on the track-start kick, and moved the
  code error at tt and ss from 0 to 1 LSB (dc, three corners, extracted core).
- **Parallel copies cost a device evaluation each.** trim_bias held 204 devices, a third of the converter's,
  most of them identical copies side by side (32 trim line diodes, eight series pairs, five bias stacks, the
  buffers' tails and output devices). They are now written once with m=N, which leaves 123. The kit scales the
  threshold and mobility mismatch with m but draws the width and length mismatch once for all N, so m is kept
  off the 31 trim bit units, whose mismatch sets the trim steps. The load time of an iteration fell from 1.89
  to 1.07 ms in a trim run (tt, sample 31, eight runs at once). The mismatch draws inside trim_bias follow
  its device list, so they changed with it, and the offsets before trim moved by up to 0.5 mV in a few samples:
  worst trimmed offset 0.60, 0.35 and 0.67 mV at tt, ss and ff against 0.57, 0.56 and 0.94 mV before
  (trim, 40 samples, extracted core, CI).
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
- **The NAND3 and NOR3 stack nodes of the bit drivers float to -0.31 V and 1.60 V at track start**, which puts
  up to 1.626 V across the top device for about 40 ns per wake (devscan, wake, ff). The stack is D, enable,
  pgate_n from the output down, so when enable falls the node below D is isolated and takes the channel
  charge. Reordered to enable, pgate_n, D (the NOR3 the mirror image), with the enable PMOS pair at 4 um,
  enableb_n at 2 um and a MOS capacitor from track_late to each rail against the kick of ten gate outputs, the
  stack rows left the scan, the wake stayed at 1.422 us, and the dc bench read 0 LSB at tt, ss and ff with the
  switch stress unchanged (working copies, at tt and ff with the NOR latch above and at ss without it,
  extracted core). It went into the same CI build as that latch and is kept with it on the branch latch-nor.
- **A bootstrap that kept its nodes within the rails cost the first code after a re-wake at ss.** late goes
  to -0.22 V and 1.51 V because the 0.15/2 um pull-up has its gate on trackb and dumps channel charge into
  it, gate is lifted to 1.37 V by the TRACK edge while it floats through the delay, and the NMOS stack holder
  gated by VG sees VG on its oxide whenever VIN is low. xgatekick reaches 1.59 V gate to drain in all three
  bootstraps (devscan, wake, ff). A version with the slow pull-up gated from VSS through a switch and keeper,
  gate held at VDDA by a NAND of late and TRACK through the delay, and the stack node held by a weak PMOS and
  pulled down to base brought the worst bootstrap device to 1.422 V. It turned off more slowly, though (0.62
  against 0.28 ns at ss with VIN at 1.0 V, in a separate bootstrap bench), and at ss the first code after
  the re-wake read 252 for an input of 255, so the first valid code came at 1.922 us against the 1.5 us of
  wake_stretch (wake, ss, working copy, extracted core). It was not kept.
- **The switch stress was read on a 1 ns grid**, which the track-start kick outlasts by little, so
  `switch_stress_v` could read low. The decks now take the maximum over the simulator's own time points.
- **The track-start kick reached 1.50 V gate-to-drain on 2 um top switches at ff.** 4 um switches bring it to
  1.47 V. It is not solved (see the design review, C1).
- **A weak first track phase met the switch stress but cost SNDR, and was not kept.** Each bottom plate got a
  small NMOS and PMOS pair from VIN, scaled with its bit, that conducts from the start of TRACK, while the
  bootstrap charged VG through a 45 kohm resistor so that the strong switches close a few ns later; 6 um top
  switches, keepers on the drivers' NAND and NOR stack nodes and capacitor-set delays went with it. The switch
  stress fell to 1.229, 1.128 and 1.027 V at ff, tt and ss with no code error over the level set (dc,
  schematic, single runs), but the tt sine gave 53.9 dB against 56 (tt, extracted core). An earlier, unfinished
  version gave 54.5 dB. The loss is not traced. The build keeps the 4 um switches and the plain bootstrap, and
  `switch_stress` stays open with three attempts: 4 um switches, and the weak first phase twice.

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
- **The CM loop break was checked against Tian's double injection** at tt (cmloop deck in a copy, schematic,
  nominal die), with a series voltage source and a shunt current source between the load gates and the
  capacitor node, T = (Tv Ti - 1)/(Tv + Ti + 2). It gives 91.6 and 92.5 degrees with Cc across the fixed
  capacitors and on the references, where the bench's break (current into the load gates, outputs held at ac
  ground) gives 68.8 and 72.4. A 10 mV step of the input common mode with phi held low moves the output
  common mode by 1.09 mV at its extreme, 17 ns after the step, and 1.07 mV at 380 ns, an overshoot of 2 %,
  which a second-order loop shows near 70 degrees. The bench's break is the lower and is kept, so `pm_deg`
  errs on the safe side.
- **`pm_deg` was read with phi low only.** The bench now holds each phase in turn and gives the smaller. Its
  bias is trim_bias itself at mid-scale trim, so the VBP replica carries its trim-unit copies, which the earlier
  fixed 2.5 uA left out. A first version drove IBIAS from a voltage source instead of a current source, which
  left VBN at 0.70 V and VBP at 0.22 V, and still printed 74 to 137 degrees, so the bias is worth a look
  whenever the margin moves. The extracted core gives 70.8, 73.8 and 71.0 degrees at tt, ss and ff (cmloop,
  signoff/comparator.toml).
- **At the first wake at ff the Cc bottom plates rose to 2.07 V** as VCMO came up, because the NMOS-only
  switches with their gates at 0 V cannot hold a plate above VDDA. A minimum PMOS on each plate, gated by the
  inverse of the pre-charge, ties it to VBP while the outputs are pre-charged. The scan of the wake bench at ff
  then found the plates at 1.48 V at 62.6 ns, and xs1b at 1.455 V gate to drain for 7.2 ns at the second
  wake, so the plates still overshoot (devscan, wake, ff, schematic core).

## Trim and bias

- **The output common mode fell 15 to 18 mV when PRE ended.** The loads carry the trim units' common-mode
  current as well as the pair's, 16 units a side, and the VBP replica carried only the pair's share, so the
  pre-charge switches had supplied the difference (startup, tt). Both replicas now sink trim-unit copies in
  the same ratio, and the common mode stays within 3 mV of its PRE level.
- **VCMI and VCMO crept by 6 mV for 400 ns after PRE.** The static buffers ran on 0.6 uA, a time constant of
  about 190 ns on their decoupling and the top plates. Their static tails are now 5 uA.
- **The references were kicked when PRE ended**, 271 to 292 ns after EN and so after the 250 ns start-up
  limit. Four causes were found and mended (startup, tt, schematic):
  - the boost fingers were switched at their sources, and each source step coupled through Cgs into VBN and
    kicked every tail on it, the preamp's included. They are now switched at their gates from a line that a
    small transmission gate joins to VBN;
  - a step in the VCMO buffer's tail raised its tail node by 50 mV, which Cgs of the reference-side input
    carried onto cmo_ref, a 270 kohm divider node, and VCMO followed by 45 mV. The VCMO and VCMI buffers now
    run on static tails of 15 uA and are never switched;
  - the VBP fast copy left VBP where its own mirror sat, a few mV from the replica's value. It now repeats the
    replica exactly, eight series pairs and 16 trim units, and its trim units stay on;
  - the preamp outputs were held at VCMO and the load gates at VBP until PRE ended, so any difference between
    the replica and the real load became a common-mode step after the limit. The boost and the pre-charge now
    end together when the controller raises SEARCH, 8.5 clocks into PRE, and the CM loop settles before the
    search.
  `cm_startup` is 129.5 ns at tt, 296.5 ns at ss and 275.5 ns at ff; `vcmi_startup` is 192, 234 and 150.5 ns
  (startup, schematic). At ss and ff the CM loop takes 4 to 5 clocks to take up the 15 to 17 mV left when the
  outputs are released, about 20 % a clock. A half-circuit replica with an input device (1 mV better at ff,
  4 mV worse at ss) and 0.2 pF Cc (ss 338 ns) were tried and not kept.
- **The start-up figure was read against a common mode still moving.** `cm_settle_ns` took the last point of a
  0.48 us record as the final value, while at ss the output common mode there sat 38 mV below VCMO and moved
  1.7 mV a clock. The record now runs to 0.93 us, just before the first conversion, and each figure is given
  only if its last five clock samples lie within a tenth of its band. At tt the common mode settles in 150.5
  ns and at ff in 317 ns (275.5 ns read before). At ss it is still 17 mV below VCMO at 0.93 us and moves 1.75
  mV over the last five clocks, so the run gives no figure there (startup, the three corners, extracted core).
  VCMI is flat in every run, with 213, 234 and 171.4 ns as before. Probes of the release at SEARCH (copies of
  the startup deck, extracted core) show where the common mode goes. At ff, before the release, VCMO is 8.1 mV
  and VBP 4.1 mV above their final values, the outputs sit at VCMO and the load gates at VBP, 12.4 mV under
  the gate level that the loads need. The fixed capacitors keep that charge, so the common mode steps to 33.9
  mV above VCMO and decays at about 20 % a clock to 11 mV. At ss the pre-charge holds the outputs only to 37
  mV below VCMO, the release takes them to 55.8 mV below, and the switched capacitors then close the gap at
  only 2 to 5 % a clock. Their switches to VCMO and to the outputs are transmission gates near 0.54 V, where
  at ss and -40 C both devices are close to threshold, which is the likely cause. Widening them four times on
  both sides (schematic core, ss, copies of the deck) speeds the close but ends 12.6 mV below VCMO, settling
  in 317 ns, and widening only the VCMO side makes the common mode drift away, to 41 mV below VCMO at 0.93 us,
  against about 7 mV below for the schematic core as built. The switches set both the rate and, through their
  charge injection, the final level, so wider switches alone are not the fix. The common mode thus drifts
  through the trim search at every corner, by about 40 mV at ss, 23 mV at ff and 10 mV at tt, which may add to
  the disagreement between the search and the conversions below (not tested).
- **The trim line took over 300 ns to settle at ss**, with 40 unit gates on eight diode units, so the trim
  search and the VBP replica's trim copies ran on a current still rising. The rail is one VBN copy at 5 uA and
  the line carries 32 diode units at four times the current. The line was also tried with a boosted source of
  eight times the current, which loaded the rail and slowed VCMI's reference, and was not kept.
- **One to four of 120 trim runs stopped with "timestep too small" in every whole trim run.** Earlier entries
  put the stops in the VBP fast copy once the boost ends, and the changes made there (one shared middle node,
  switching only the lower devices) moved the stops to other samples without ending them. Dumps of every node
  over the last time points of five stopped runs (copies of their decks, extracted core) put each stop in a
  conversion, on a clock edge, with the latch regenerating and PHI's non-overlap generator switching at once;
  none of the 14 stops seen in whole runs, at 1.07 to 1.96 us, fell in the search, which ends near 0.94 us.
  The last accepted steps there were 50 to 370 ps long while nodes moved at 0.6 to 5 V/ns, 0.2 to 0.4 V a
  step. chgtol 1e-13 sets the truncation-error floor at 0.1 pC, so the step control hardly sees a node of a
  few fF, and the solver stepped over regenerative edges into a point from which no step, down to 1e-21 s,
  converged (after the stop, `show` printed NaN for the device currents of ff sample 29). Knobs that only
  perturb the run moved the stops to other samples: a 0.5 ns step limit stopped ss sample 20 (ff all 40
  finished), 0.25 ns ff sample 9, reltol 5e-4 ss sample 33 and ff sample 14, and the trapezoidal rule 4 of 120
  runs, each time samples that had finished before; xtrtol=7 finished at ff but 3 of its 40 runs gave
  decisions that are not monotonic in the input. itl4=100, vntol 1e-5, 1e-18 F cshunt and 1 Gohm from the top
  plates to VCMI left ff sample 29 stopping at the same instant. chgtol 1e-14, ngspice's default, finished ff
  samples 25 and 29 with twice the time points. The trim deck now sets chgtol 1e-14, and a whole trim run with
  it finished all 120 runs and the crossing runs (trim, the three corners of 40 samples, extracted core), at
  about twice the CPU of a run (2.2 min against 1.1 min at ss, eight runs at once). Two ff samples run again
  at 1e-15 gave the same offsets within 1 uV; sample 19's search, whose first trial sits 0.09 mV from its
  turning point, ended on 16 there and on 15 at 1e-14.
- **The tt sine stopped with "timestep too small" at 17.45 us in CI** (57740 time points, tt, chgtol 1e-13
  with xtrtol 7, extracted core), on the build whose trim runs all finished at chgtol 1e-14. A single run of
  the same deck stopped at the same instant, so the stop is repeatable. The dump was not examined, so it is
  taken to be the trim runs' solver failure. The tt deck now sets chgtol 1e-14, and the whole sine finished
  with 60.97 dB in 42.4 min (200504 time points against 57740 up to the stop at 1e-13; tt, single run,
  extracted core), and in 61.0 CPU-min in CI with eight runs at once. The switch stress there is 1.340 V.
  The dc and startup decks still run at 1e-13 and finished at every corner in CI. The wake deck moved to 1e-14
  later (see the wake entry above).
- **The search and the conversions disagree by up to half a step.** In the trim runs at ff with chgtol 1e-13
  (and a 0.5 ns step limit) samples 4, 18 and 19 ended on 15 where 16 was nearer: the offset at 16, measured
  by conversions, was +0.29, +0.18 and +0.09 mV and the search still stepped down, while sample 2 at +0.07 mV
  kept 16. The preamp output difference during the search moves by 9.2 to 10 mV a code, the 15/16 carry
  included, while the conversions saw that step as 0.37 to 0.87 mV against about 1.2 mV for the other codes
  (dumps of samples 2 and 19, extracted core). Ending the boost three clocks earlier left the codes and
  offsets of samples 4, 18, 19, 24 and 25 unchanged, and letting the top plates float during each search
  decision, as they do in a conversion, changed one code of 40 (sample 26, to a nearer one) and none of the
  three (copies of the deck with the controller changed). With chgtol 1e-14 the same samples read differently
  (sample 19 at code 15: -0.28 mV at 1e-13, -0.56 mV at 1e-14; sample 18 now keeps 16), so part of the
  disagreement was the solver's, but sample 37 still ends on 14 with +0.94 mV where 13 was nearer (trim, ff,
  chgtol 1e-14, extracted core). The latch's memory in the next entry is the likely cause.
- **The latch leans towards its previous decision.** With the trim at 15, pairs of decisions (a 3 mV
  decision of either sign, then a test level on a 0.06 mV grid) put the input threshold at +0.484 mV after a 1
  and +0.785 mV after a 0, a band of 0.30 mV or a third of a step (trim deck with the bench DAC replaced
  after the hold, tt, sample 25, extracted core). With the top plates held at their levels through the
  conversions the band was 0.335 mV, so kickback on the floating plates is not the cause. The preamp
  output before the strobe was the same after a 1 and after a 0 to 1 uV, so the memory sits in the latch
  cell and not in the preamp, the CMFB capacitors or the plates, and 30 fF more on Q and QB left the band
  unchanged. Inside the band every vote repeats the one before, so the three votes of a trial were always
  unanimous, and a trial in the band returns the previous trial's result (or the state the latch woke
  in), while a conversion settles anywhere in it. The device path inside the latch was not probed.
- **A clear of the latch state between decisions was tried and not kept.** Nine devices in the comparator
  wrapper pulled Q low in the first half of the clock between two decisions (PHI high, STRB and EQ low), half
  a clock after the controller reads Q. At tt it removed the band (below the 0.06 mV grid), and on the same
  dice tt sample 25 ended on 16 with +0.08 mV instead of 15 with -0.56 mV, and ff sample 37 with 0.49 mV
  instead of 0.94 mV (trim deck copies, extracted core). Over 40 samples the worst trimmed offset was
  0.486 mV at tt with 38 runs within half their own step, and 0.80 mV at ff with 37, against 34 and 35 of
  40 without it. At ss, though, 2 of 40 runs stopped with "timestep too small" (samples 6 and 23, at 0.85
  and 1.24 us) and 7 of the other 38 ended one code off, against none of 40 without it (trim, three
  corners, 40 samples, extracted core; with the clear in a CI run that was stopped once the ss runs had
  failed, without it in the CI of the m=N netlist). The clear at ss starts about 1 ns after CLK from a
  slow-falling inverted PHI, and its timing there was not examined.
- **The memory goes through the NAND SR latch on the StrongARM outputs, and inverters ahead of a NOR SR latch
  remove it, but two ss trim runs then stopped, so the change is not in the build.** With QB high the lower
  NMOS of Q's NAND is on, so outp sees a gate over a channel at 0 V, while the other NAND's stack node floats
  near VDDA - Vth, so outp and outn carry different gate capacitance in the two stored states. With a minimum
  inverter on each StrongARM output driving a NOR SR latch, the inverters start every decision in the same
  state whatever Q holds. On the same die the band fell from 0.30 mV to 0.04 mV (thresholds +0.211 mV after a
  1 and +0.171 mV after a 0 on a 0.02 mV grid; tt, sample 25, extracted latch in the deck of the earlier
  pairs). Both wakes ended on 15 at tt, 16 at ss and 15 at ff in 1.422 us (wake, extracted core, working copy
  and CI). Over 40 samples the worst trimmed offset was 0.469 mV at tt against 0.604 mV, but 0.776 mV at ff
  against 0.674 mV, and at most 0.397 mV over the other 38 ss runs (trim, CI of that build, extracted core).
  STRB to Q at ss, -40 C, 1.08 V was 3.10 to 4.03 ns for 10 to 64 mV at the latch input. In the CI run of that
  build, though, ss samples 38 and 39 stopped with "timestep too small" at 0.60 and 1.95 us (trim, 40 samples,
  extracted core), where a working copy whose mismatch draws differed (it also carried the bootstrap change of
  the CDAC section) had run all 40. Sample 38 stopped 8 ns after STRB rose in the search, with the StrongARM
  outputs still at 0.61 and 0.52 V, midp and midn at 0.03 and 0.06 V and the inverter on outn just starting to
  rise, so the decision was deep in the latch's metastable window when the step control failed (a copy of the
  CI deck run to 601.5 ns with the latch nodes saved). The same deck with reltol 5e-4, or with 2 fF added on
  each inverter output, runs through that point, and Q falls about 9.5 ns after STRB, close to the end of the
  strobe (copies of the deck to 0.64 us). Sample 39 stopped at 1.95 us and was not probed. The drawn latch
  (18.5 x 11.7 um, DRC clean, LVS matched) and the netlist are kept on the branch latch-nor.
- **The pre-charge transmission gates left the load gates 26 mV from VBP at ss.** Near 0.45 V the PMOS is off
  and the 1 um NMOS nearly so. The NMOS is 4 um, and the VBP copy's join is 8 um.
- **The trim search at ss, -40 C ended on 15 or 16 with up to 4 mV left.** The preamp outputs sat 100 mV
  below VCMO at the end of PRE, because the 1 um NMOS pre-charge switch at 0.54 V is nearly off there while
  the load gates are still settling. The fixed CMFB capacitors then took the wrong charge, and the output
  common mode crept up through the whole search, so the latch offset moved under it (trim, ss, samples 1,
  4 and 7). The NMOS pre-charge switches are now 4 um, and samples 1 to 5 at ss end within 0.3 mV.
- **A PMOS flipped-voltage follower for VCMI put its input device in triode** and drew 7.5 uA instead of
  0.8 uA. Both references use current-mirror amplifier buffers whose tail rises during PRE.
- **A narrow 0.4/1 um NMOS mirror moved the rail and Iu by 25 % over corners.** The rail now takes one full
  2/1 um VBN copy into five 2/2 um diode fingers.
- **The trim bias line charged 1.6 pF of unit gates from 0.72 uA**, so Iu was 25 % low in the first trial.
  Units are 0.2/10 um.

## Crossings of the ranges

The short benches were run once outside CI at ss, -40 C with 1.32 V, and at ff, 105 C with 1.08 V
(schematic, nominal die, an earlier build). The CM loop keeps 69.5 and 69.6 degrees. At ss with 1.32 V the
trim left 0.02 mV and the output common mode settled in 192 ns. At ff with 1.08 V the trim ended on 15 instead
of 16 and left 1.19 mV, one step off. The start-up missed there as at tt (317 ns).

The trim was run again on the present build with the extracted core (nominal die). At ff, 105 C and 1.08 V it
now ends on 15 with -0.17 mV (offset +0.54 mV at 16; chgtol 1e-13 with a 0.5 ns step limit) and 0.31 mV with
the deck's chgtol 1e-14. That crossing is held by the project's row `trim_crossing` (at most 1.5 mV). At ss,
-40 C and 1.32 V it ends on 15 with -0.58 mV where 16 gave +0.26 mV (chgtol 1e-13, 0.5 ns step limit), the
disagreement between search and conversions above.

Passives were crossed against the devices on the present build (extracted core, nominal die), with the
resistors and capacitors at wcs beside ff devices at 105 C, and at bcs beside ss devices at -40 C and 1.08 V.
With ff devices at 1.32 V the CM loop keeps 70.1 degrees (cmloop), the common mode settles in 254.5 ns and
VCMI in 213 ns (startup), and the wake bench gives 1.422 us (wake). The trim, run there at 1.08 V as the row
`trim_crossing` asks, leaves 0.16 mV (trim). With ss devices the figures are 74.7 degrees, 192 ns and 192 ns,
1.422 us, and 0.12 mV. Only the common-mode start-up misses, by 4.5 ns, which is the pending cm_startup row at
ff. Both start-up runs used the earlier 0.48 us record, which the start-up entry above corrects. Both wake
runs used the earlier deck (3.44 us, chgtol 1e-13) and the earlier post, which gave no time for a re-wake
whose first code was off, and their logs no longer show whether that code was within 2 LSB, so the crossing is
not shown for the re-wake.

The dc bench was run at tt with the input common mode at 0.4 V and at 0.6 V (parameter `vicm` of the deck,
0.5 V in CI). Both give no code error and the same converter offset, 0.488 mV, as at 0.5 V. The switch
stress reads 1.379 V at 0.4 V and 1.335 V at 0.6 V, against 1.359 V at 0.5 V in CI (pending switch_stress).

## Comparator core layout

- **The preamp drawn with the schematic's finger counts did not fit a common centroid.** Each input device is
  two PCells of w = 10 um, ng = 2 in one shared diffusion, ordered so that xinp's fingers sit at both ends and
  xinn's in the middle, and the loads are eight ng = 2 units in the same order. LVS merges the parallel
  devices, so widths and lengths are exact and only the finger count differs.
- **The kit's deck checks the wide-metal rules with shielding**, so a neighbour that is itself wide, or part of
  the same shape, is not flagged, and it checks LU.b per N+ shape rather than per point. layout/rules.py
  measures both as the specification states them (rules, both cells: LU.b at most 4.9 um, no wide-metal
  violation).
