Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each
finding below was worked by hand against the kit models. The table keeps the failing case, its severity, the
fix taken and the test or run that covers it. A second reading of the plan added C1 and C2, and a review of
the first whole converter added E1, E2 and D1 to D5. E3 corrects the README's wording and was not worked
against the kit models.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A top-plate NMOS switch driven from VDDD has Vgs = 0.33 V at ss, -40 C, 1.08 V against a threshold of
       0.34 V, so the top plates are never reset and the trim nulls stale charge. The typical corner hides it.
     - Top-plate switches take a bootstrapped gate (VCMI + VDDA) from a third bootstrap. TOPRST closes half a
       clock before TRACK.
     - ``dc`` at every corner with the levels 5, 1018, 128, 896, ... so that extremes follow each other;
       ``tt`` and ``dc`` print the largest switch gate voltage (``switch_stress_v``).
   * - R2
     - serious
     - From power-down the top plates sit near 0 V and need 3.4 to 7 pC within PRE, far more than the static
       reference current, so the trim would run with the tail in triode.
     - VBP replica at 1/8 scale. VCMI and VCMO each have a fast driver used only during PRE, which lasts 12
       clocks. The trim starts after PRE.
     - ``startup`` from power-down with the top plates at 0 V (``cm_settle_ns`` and ``vcmi_settle_ns``, read
       at the end of every update phase); ``trim`` starts every sample from EN rise out of power-down.
   * - R3
     - serious
     - With a fixed bias the trim step grows about 1.5 times from -40 C to 105 C, and a truncating search
       leaves up to a whole step.
     - Each trial is compared with a half-step cell on, so the search rounds. Step at most 2.0 mV at 105 C,
       range at least 14 mV at -40 C, unit sources in strong inversion, one instance each.
     - ``trim`` over 40 mismatch samples at every corner; the controller bench checks the rounding, including
       an outvoted wrong decision. The run at -40 C with an input offset of the range less one step is not
       done yet.
   * - R4
     - serious
     - Waiting for the first DRDY within 2 LSB would take the second conversion when the first is wrong.
     - ``wake_us`` is the time to the first DRDY after EN. When that code is more than 2 LSB from the input at
       its sampling instant, no value is printed and the row fails.
     - ``wake``, DC case and sine case.
   * - R5
     - serious
     - If the bottom plates track a moving input during the trim, the top plates carry R Cs dVIN/dt, up to
       17 mV for a full-scale input near Nyquist.
     - During PRE and the trim TRACK is open and the bottom plates are parked on the MSB-trial code. The
       first conversion has a normal track. The wake becomes 69 clocks.
     - ``wake`` with a full-scale 29/64 fs sine running at EN.
   * - R6
     - serious
     - cap_cmim draws one mismatch factor per instance and ignores m, and a merged instance loses its edge
       capacitance, so a bit written with m or as one large instance has the wrong statistics or ratio.
     - Every unit, the dummy included, is its own cap_cmim of one size, written by ``spice/gen_cdac.py``.
     - ``tests/test_gen_cdac.py`` counts units and sizes; ``dc`` at every corner. The model's SNDR over 10
       dies is not built yet.
   * - R7
     - serious
     - Benches that restart ngspice for each level or search step need about 270 CPU-min, over the CI limit.
     - ``dc`` is one transient per corner after one wake. Each ``trim`` sample is one transient holding the
       controller's search and the bench-side offset search.
     - ``.ci/run`` prints the time of every bench (``benches/cpu_times.py``); the README records them.
   * - R8
     - minor
     - EN reaches the bias at once and the controller two clocks later, so a decision taken with the tail off
       can still be flagged, and a short EN-low pulse can slip past the synchroniser.
     - EN low resets the controller asynchronously and the release goes through a 2-flop synchroniser. Any
       EN-low pulse restarts PRE and the trim and withholds DRDY.
     - ``tb/ctrl_tb.sv``: an EN-low pulse shorter than a clock mid-conversion, and EN falling in the last bit
       step. ``wake`` drops EN in the last bit step of a conversion.
   * - R9
     - minor
     - The integrated preamp gain falls below 10 at ff, 105 C when Cc shares charge inside the amplify window.
     - Tail 40 uA, C 0.3 pF, Cc counted in the gain budget.
     - ``cmloop`` and ``trim`` at ff.
   * - C1
     - serious
     - At track start the bottom plates jump by up to 1 V while the top plates are pinned at VCMI through a
       slower switch, so the bootstrapped top switch sees more than the 1.32 V top of the supply range.
     - D is parked on the MSB-trial code at the end of every conversion, which halves the jump. The weak,
       unboosted first track phase is not built, and the top switch still reaches 1.47 V at ff and 1.36 V at
       tt.
     - ``dc`` prints ``switch_stress_v`` (the largest gate-to-terminal voltage of the top-plate and input
       switches); the project's row ``switch_stress`` holds it to 1.32 V at every corner and is pending.
   * - C2
     - serious
     - Nothing brought the top plates back to 0 V after EN falls. With D reset to 0 a top plate floats near
       1.7 V on a preamp gate, and PRE then starts with charge to remove.
     - D resets to the MSB-trial code, so a top plate left floating when EN falls stays within VCMI +- 0.5 V,
       inside the lv range, and decays by leakage. The top plates are not switched to 0 V in power-down. PRE
       closes TOPRST, and the VCMI fast driver, which sinks as well as sources, brings them to VCMI.
     - ``wake``: EN falls in the last bit step of a conversion with VINP near 1.0 V and VINN near 0 V, and
       returns a clock later with a full-scale sine running; the wake time runs to the first code within
       2 LSB, and at every corner that is the first code (252 against 254 at ss).
   * - E1
     - serious
     - The dc bench read code centres, which hide errors under 0.5 LSB. Off-centre levels at ff read one code
       high, and at ss a level read one low after a short EN drop and a new wake.
     - The trim line took over 300 ns to settle at ss, so the search ran on a rising unit current. It now
       carries 32 diode units at four times the current from a rail of five stacks. The dc bench ends with
       eight levels a quarter of an LSB apart across mid-scale and prints the converter's offset beside
       dc_error. The latch leans towards its previous decision by 0.3 mV at tt, so the search and the
       conversions see different thresholds. A clear of Q between decisions made both wakes end on the same
       code at every corner but stopped 2 of 40 trim runs at ss, and was not kept. The memory goes through
       the NAND SR latch, and inverters ahead of a NOR SR latch remove it (0.04 mV left), but that build
       also stopped two ss trim runs in CI and is not in it. The code that changes between wakes at tt is
       on the pending list.
     - ``dc`` prints ``converter_offset_mv`` at every corner; ``wake`` prints the trim code of each wake.
   * - E2
     - serious
     - At the first wake at ff the Cc bottom plates reach 2.07 V and their NMOS switches see 2.0 V. CDAC
       driver stack nodes float to -0.31 V and 1.60 V, and bottom_n9 goes to -0.235 V at a re-wake.
     - A PMOS on each Cc bottom plate ties it to VBP during the pre-charge. The CDAC stack nodes and
       bottom_n9 are on the pending list with the other devices the scan still flags.
     - ``make scan``: pyrwake/devscan.py reads every node of the wake bench at ff and prints each MOS's
       largest Vgs, Vgd, Vds and, with the channel off, Vgb, with tests in tests/test_devscan.py.
   * - E3
     - minor
     - README rows claimed more than their benches hold: trimmed offset of the comparator alone, power-down
       figures with CLK stopped, leakage of the pin cells only.
     - Three rows relabelled; two sentences added.
     - No test or run.
   * - D1
     - serious
     - power_uw needs the controller's routed power and activity, which the flow and the logic bench make, and
       the pin cells would be counted twice.
     - Built with the controller's flow, the logic bench and the model.
     - Listed in signoff/pending until then.
   * - D2
     - serious
     - PRE ends 271 to 292 ns after EN, so any kick over 10 mV at its end lands after the 250 ns start-up
       limit, and the co-simulation carries no spare control.
     - The controller raises SEARCH 8.5 clocks into PRE, and trim_bias ends the reference boost and the
       preamp pre-charge on it. The boost fingers are switched at their gates, and the reference buffers run
       on static tails. The output CM still takes 317 ns at ff, and at ss it is still moving
       when the first conversion starts (doc/design_notes.md).
     - ``startup`` at every corner; the ss and ff figures are on the pending list.
   * - D3
     - serious
     - An unboosted first track phase is not weak where the kick is worst: with VIN near 0 V it has
       Vgs = VDDA.
     - A first track phase weak by its size, with the strong switches closing a few ns later, was built and
       met the row (1.229 V at ff) but cut the tt sine to 53.9 dB, so it was not kept
       (doc/design_notes.md). ``switch_stress`` is on the pending list with its three attempts.
     - ``dc`` at every corner, with levels near 0 V and near 1 V (``switch_stress``).
   * - D4
     - serious
     - The tt sine is 1584 clocks at about 1.8 CPU-s a clock, 47 min, so a run cap of 35 min and a CI of 45 min
       on 8 cores cannot close, and the fault reruns are not counted.
     - xtrtol is set bench by bench on figures (doc/design_notes.md), and it was rejected on the trim and
       dc decks. The parallel bias copies in trim_bias are written with m=N (204 to 123 devices). The tt
       deck needs chgtol 1e-14 to finish and takes 49.0 min in CI, and all benches 386.7 CPU-min, so the
       run and CI aims are not met (``ci_cpu_time`` in signoff/pending).
     - The CPU table that ``.ci/run`` prints.
   * - D5
     - serious
     - The trim residual is step x (0.5 + DNL), and with 0.2 x 10 um units and a 2 mV step at 105 C the bound
       reaches 1.6 mV against the 1.5 mV limit.
     - Not resized. The trim runs give a step of about 1.18 mV at ff, 0.87 at tt and 0.65 at ss (offset
       before trim over codes found at least 3 steps from 16), so the bound at ff is about 0.94 mV and the
       range at ss is +-10 mV against 4.9 mV before trim. The units stay 0.2 x 10 um. Runs that end one
       code off come from the latch's memory (E1), which is on the pending list with the clear that was tried.
     - ``trim`` (``offset_trimmed``) on the extracted comparator core.
