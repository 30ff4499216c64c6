# pyrwake

pyrwake is a 10-bit, 2 MS/s fully differential SAR ADC hard macro on IHP SG13G2, built from sg13_lv devices
only. It serves a processor's supply-droop and thermal telemetry. It is off between bursts and gives an
offset-trimmed first code 69 clocks (1.44 us at 48 MHz) after enable, from 1.08 to 1.32 V and -40 to 105 C.
The input is sampled on the bottom plates of a binary cap_cmim array through bootstrapped switches. The
comparator is a preamplifier with passive switched-capacitor common-mode feedback, which draws no static
current, followed by a StrongARM latch. After enable the controller reuses its SAR register to search a 5-bit
offset trim with the inputs shorted, then converts continuously.

## Block diagram

```
            VREFP VREFN                               IBIAS
               |    |                                   |
 VINP --[bootstrap]--+                          +--------------------+
 VINN --[bootstrap]--+--> cdac --TOPP/TOPN--> | comparator          |
 VCMI --[bootstrap]--+    (2 x 1024 units)     |  preamp + SC-CMFB   |--Q--+
                           ^                    |  StrongARM latch    |     |
                           | D[9:0], TRACK      +--------------------+     |
                           |                     ^ VBN VBP VCMO  ^ OUTP/N   |
                           |                     |               |          |
                           |                  trim_bias (mirror, references,|
                           |                  5-bit trim, half-step cell)   |
                           |                     ^ TRIM, SEARCH, PRE        |
                           |                     |                          |
 CLK, EN ---------> controller (rtl/pyrwake_ctrl.sv) <----------------------+
                           |
                           +--> DOUT[9:0], DRDY, TRIM[4:0]
```

| Block | File | Contents |
|---|---|---|
| bootstrap | spice/bootstrap.spice | constant-Vgs gate generator with a cap_cmim boost capacitor (three instances) |
| cdac | spice/cdac.spice | 2 x (512 ... 1 + 1 dummy) cap_cmim units of 1.14 um, input and top-plate switches, reference drivers; written by spice/gen_cdac.py |
| preamp | spice/preamp.spice | NMOS pair, PMOS loads, equalizer, passive switched-capacitor CMFB with dummy-compensated switches and pre-charge |
| latch | spice/latch.spice | StrongARM latch and SR latch |
| comparator | spice/comparator.spice | preamp and latch |
| trim_bias | spice/trim_bias.spice | bias mirror, VBN, VBP replica, VCMO and VCMI with fast drivers, 5-bit trim and half-step cell |
| pyrwake | spice/pyrwake.spice | the macro: blocks, kit cells at the controller's pins, the controller co-simulated with Icarus |

## Pins

| Pin | Type | Function |
|---|---|---|
| VINP, VINN | analog in | 0 to 1.0 V each, common mode 0.5 V; full scale +-1.0 V differential |
| VREFP, VREFN | reference | 1.0 V and its return; only the CDAC drivers draw from them |
| IBIAS | analog in | 10 uA into the macro, off in power-down |
| CLK | digital in | 48 MHz, 24 clocks a conversion; stopped while EN is low, as in the power-down figures |
| EN | digital in | high: trim search, then continuous conversion; low: immediate reset and power-down |
| DOUT[9:0] | digital out | offset binary, floor(512 (1 + Vd/VREFP)) clipped to 0 to 1023 |
| DRDY | digital out | one-clock pulse with each new code; the first after EN marks the first valid code |
| TRIM[4:0] | digital out | trim code found at enable |
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V analog and controller supplies, common ground |

After EN rises the controller leaves reset through a 2-flop synchroniser. PRE then holds the CMFB capacitors
and the preamplifier outputs pre-charged for 12 clocks while the references charge the top plates. The trim
search takes 5 trials, each the majority of 3 decisions with a half-step cell on, so that it rounds. The first
conversion follows, and its DRDY comes 69 clocks (1.44 us) after EN. The design review of the plan and the
failures met while building it are kept in doc/design_review.rst and doc/design_notes.md.

## Results

The comparator core (preamp and latch) is simulated from its capacitance-only extraction (E); the rest of the
converter is the schematic with junction areas and estimated wire loads. Every figure below comes from the CI
sign-off of the commit "trim_bias: parallel bias copies written once with m=N; design notes on the latch's
memory, the clear tried for it, and xtrtol on the trim and dc decks" (`.ci/run` on a clean clone), after which
only text has changed. It ended in SIGNOFF PASS for the comparator core and SIGNOFF OPEN for the converter,
with every open item on signoff/pending. The corners are tt at 1.20 V and 27 C, ss at 1.08
V and -40 C, and ff at 1.32 V and 105 C.

| Figure | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| wake: EN to the first valid code, both wakes, us | at most 3 | 1.422 | 1.422 | 1.422 | wake, E |
| offset after trim, worst of 40 samples, comparator alone in the trim bench, one conversion a die, mV | at most 1.5 | 0.604 | 0.355 | 0.674 | trim, E |
| offset before trim, worst of 40 samples, mV | none | 5.15 | 5.08 | 5.80 | trim, E |
| offset after trim at ff, 105 C, 1.08 V, nominal die, mV | at most 1.5 (own row) | | | 0.312 | trim, E |
| CM loop phase margin, smaller of the two held phases, degrees | at least 55 | 70.8 | 73.8 | 71.0 | cmloop, E |
| DC code error over the level set, LSB | at most 2 | 0 | 0 | 1 | dc, E |
| converter offset across mid-scale, mV | none | 0.49 | 0.24 | 0.98 | dc, E |
| output CM within 10 mV of its final value, ns | at most 250 | 150.5 | no figure, still moving at 0.93 us (missed) | 317 (missed) | startup, E |
| VCMI within 1 mV of its final value, ns | at most 250 (own row) | 213 | 234 | 171.4 | startup, E |
| largest switch gate-to-terminal voltage, V | at most 1.32 (own row) | 1.359 (missed) | 1.233 | 1.468 (missed) | dc, E |
| SNDR of the tt sine, dB | at least 56 | 60.97 | | | tt, E |
| power-down current of the analog pins, uA | at most 1 | not run | not run | 0.710 | pd, E |
| leakage of the kit cells at the controller's pins (VDDD) in power-down, uA | none | not run | not run | 0.364 | pd, E |
| preamp and latch area, um2 | none | 3434.5 and 183.0 | | | comparator.toml |

The power row (at most 400 uW) also needs the controller's routed power, which the flow will give. The
short benches were also run once outside CI at the crossings of the ranges, and the dc bench with the input
common mode at 0.4 and 0.6 V, on the netlist before trim_bias was written with m=N (doc/design_notes.md).
In the macro the latch's memory of its previous decision can move the threshold beyond the trim bench's
figures at ss and ff. The controller itself runs as RTL in the pd bench, so its own leakage is not in the
figure of the kit cells at its pins.

Rows that are not met, and parts not built yet, are listed in signoff/pending.

## Comparator core layout

The preamplifier and the latch are drawn by layout/comparator.py, which places the kit's PCells and draws the
wiring with klayout.db into build/layout/preamp.gds and latch.gds. The input pair and the loads are
common-centroid rows with dummies at both ends, the CMFB capacitors and their switches are mirrored about the
axis with the load-gate capacitor on it, and the NMOS and PMOS groups sit in ptap and ntap guard rings. Every
port is labelled on Metal2 or Metal3 at the cell edge.

![preamp layout](doc/layout_preamp.png)

The latch (doc/layout_latch.png) is 15.7 x 11.7 um, the preamp 70.5 x 48.7 um. Both have no error in the
kit's KLayout deck and match their schematics in LVS. The capacitance-only extraction is what wake, trim,
cmloop and every whole-converter bench simulate. layout/rules.py measures LU.b and the wide-metal spacings on
the GDS as well (`make rules`).

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the design machines, which the project
needs but does not contain. `signoff run signoff/pyrwake.toml` runs every bench at the three corners, the
mismatch samples and the planted faults, and holds each figure to the locked limits in
signoff/pyrwake.limits.toml. `signoff run signoff/comparator.toml` judges the drawn core alone: DRC, LVS, the
extraction and its locked cm_loop_pm row (signoff/comparator.limits.toml). Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Set-up and use

On a machine with ngspice 45, Icarus Verilog 13, the IHP SG13G2 PDK under PDK_ROOT, Python 3.11 and `signoff`:

```
make tt      # the whole converter at typical: DC levels and the sine
make test    # pytest and the whole sign-off
```

Other targets: `make corners`, `make mc SEEDS=40`, `make wake CORNER=ss TEMP=-40`, `make logic` (the
controller bench in Icarus), `make cdac` (rewrites spice/cdac.spice), `make layout`, `rules`, `drc`, `lvs` and
`pex` (the comparator core), and `make scan` (the device-voltage scan of the wake bench at ff). `model`,
`sndr`, `sta` and `datasheet` exit with an error that names the missing part. `.ci/run` installs the Python
packages (numpy, scipy, pytest and the klayout module), builds the controller and runs `make test`, which
runs both sign-off configurations.

The device-voltage scan holds Vgs, Vgd and Vds of every MOS, and Vgb while the channel is off, to 1.32 V. An
excursion is accepted as a switching edge only if it stays under 1.45 V and each time above 1.32 V lasts
less than 1 ns. Anything else is a hit, and the hits still found are listed under device_stress in
signoff/pending.

## CPU time of the benches

ngspice's own time of the runs in that CI sign-off, one thread a run and eight runs at once: trim 235.1 min
for 121 runs (the deck runs at chgtol 1e-14), dc 62.8 min for three corners, tt 49.0 min (chgtol 1e-14), wake
23.7 min for three corners (chgtol 1e-14), power 7.9 min, startup 6.3 min for three corners, pd 1.8 min, and
the 43 cmloop runs under a minute, 386.7 min in all. The whole CI took 82 min on 8 cores, the tt sine running
alone for about its last 30 min. The total is over the 160 CPU-min, the 35 min a run and the 45 min aimed at,
mostly in the trim bench, and the item is on the pending list. `.ci/run` prints this table once `make test`
has passed.
