# lightstepdac

lightstepdac is the nine-level, fully differential switched-capacitor back end of an audio sigma-delta DAC in
SKY130. Eight differential elements of two 0.25 pF MIM units each are chosen by a data-weighted-averaging (DWA)
selector in SystemVerilog and dumped into a folded-cascode OTA, which forms a lossy integrator with its corner at
100 kHz. The output is 0.8 V differential peak around 0.9 V. The main figure is 80 dB in-band SNDR over 20 kHz
at 3.072 MHz, from 1.62 V to 1.98 V and -40 C to 125 C.

```
 CODE[3:0] ─► element_selector (SV) ─ELEM[7:0]─► plate_select (bit latches, plate decode)
 TEST_EN, TEST_SEL[2:0], RST_N ─┘      ▲                   │ SELP, SELPB, SELN, SELNB
                                       │ CLKD              ▼
                                       │        dac_array (drawn: 16 Cu, reference and top-plate switches)
                                       │                   │ SUMP, SUMN (about VCMI)
 CLK ─► clock_generator ─ PH1, PH1E, PH1D, PH2, PH2E, PH2D ─► ota ◄─► lossy_feedback (CI, Cd, bootstrapped switches)
                                                           │ ▲                  │
 IBIAS ─► bias_distribution ─ VBN, VBNC, VBP, VBPC, VBCM ──┘ └── cmfb ◄────────┘ OUTP, OUTN (about VCM)
 VREFP, VREFN, VCM, VCMI (from the bench, through a source impedance)
```

## Results

All figures are from the transistor netlists with the drawn array extracted (C only), from the clean-clone CI run
`.ci/run` of commit f253e54 on 2026-12-26 (8 cores, nothing beside the clone, empty HOME), which ran
`signoff run` on `signoff/lightstepdac.toml` and `signoff/dac_array.toml` side by side. Corners are tt (1.8 V,
27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), with the kit's high resistors
and capacitors at the slow corners and low ones at ff_cold. CI repeats every row at every corner, and its figures
are in `build/signoff/*/spec/table.md`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Whole circuit, -3 dBFS 6 kHz tone, in-band SNDR over the whole band (`tone`) | at least 80 dB | 85.36 dB | 94.40 dB | 85.99 dB | 80.50 dB | met; solver spread below |
| Test mode, element error (`test_mode`) | at most 1% | 0.092% | 0.071% | 0.076% | 0.091% | met |
| Test mode with the kit's mismatch, 5 seeds at tt | at most 1% | 0.068% to 0.914% | | | | met; 0.914% is a solver event below |
| Element match of the drawn array (`array_test_mode`, `dac_array.toml`) | at most 1% | 0.092% | 0.071% | 0.076% | 0.091% | met (SIGNOFF PASS) |
| Settling, 0.1%, full-scale step (`settling`) | at most 150 ns | 106.6 ns | 134.7 ns | 102.7 ns | 87.8 ns | met |
| Lowest differential phase margin of every loop (`stability`) | at least 55 deg | 72.5 | 73.6 | 75.2 | 71.6 | met |
| Lowest common-mode phase margin of every loop (`stability`) | at least 55 deg | 78.8 | 80.2 | 78.0 | 78.7 | met |
| Filter corner (`filter_step`) | 90 to 110 kHz | 100.3 kHz | 100.0 kHz | 100.5 kHz | 100.4 kHz | met |
| In-band noise at 125 C, estimate from .noise plus sampled kT/C (`noise`) | at most 25 uVrms | 17.7 | 16.2 | 16.2 | 20.1 | met |
| Supply power with bias input, tt only (`power`) | at most 1.2 mW | 1.165 mW | | | | met |
| Start-up from either rail (`startup`) | at most 30 us | no value (final 0.414 V) | no value (0.412 V) | no value (0.412 V) | no value (0.418 V) | open (tool item); schematic array 14.66 us at tt, 15.96 us at ss_cold |
| Latched bits against ELEM (`bit_probe`, project row) | 0 | 0 | 0 | 0 | 0 | met |
| Largest MOS terminal voltage (`device_stress`, project row) | at most 1.98 V | 1.91 V | 1.71 V | 1.70 V | 2.11 V | open at ff_cold |
| SNDR, model (`model`) | at least 80 dB | | | | | not built |
| Model against transistors (`model_levels`) | at most 0.5% | | | | | not built |
| Selector bench, reset test and flow | 0 failures, 0 unknowns, no violation or negative slack | | | | | not built |

Every NMOS of 0.15 um length outside the drawn array is drawn in fingers of at most 0.74 um, because the kit's
model bins for wider fingers need about twice the Newton iterations at ff and -40 C. With that, a whole-core cycle
costs about the same at every corner, and the tone and start-up at ff_cold run through inside CI. The held
operating points of `stability` are solved by ngspice's Sparse solver, and by KLU where Sparse fails (all four
points at ss_cold, `doc/design_notes.md`).

The whole-core figures come from ngspice under long-run settings (KLU, reltol 2e-3, Gear, xtrtol 7, 5 ns step
limit), and the tone's in-band error carries a solver error of about 10 uV at tt and up to 30 uV at ss_hot: on
netlists that differ only in logic finger counts, the tone at ss_hot read between 80.8 and 95.5 dB under these
settings, and between 90.7 and 93.5 dB with reltol 1e-3 or trtol 1. Under the same settings the held bits of the
plate-select latches jumped once in one time step with no input moving, in the test-mode run with mismatch seed 2
(hence its 0.914%), and once in a tone at ff_cold with reltol 1e-3 (46.3 dB); both are open in
`signoff/pending` (long_run_settings, latch_jumps).

The drawn array passes DRC in both of the kit's decks and matches its schematic in LVS (`dac_array.toml`, same
run). The power figure excludes the selector, which runs as RTL in `d_cosim`. The noise figure is an estimate:
ngspice has no periodic noise analysis and its devices are silent in transient, so `noise` combines the
held-phase `.noise` result of the larger phase with the sampled kT/C of every switched capacitor, in
root-sum-square. The `test_mode_mismatch` figures carry the kit's own MIM mismatch (about 0.042% a unit), not the
0.25% of the plan's budget, which `make budget_mismatch` draws.

The tone is read against the ideal lossy-integrator response to the modulator's own codes: 512 cycle means
after 64 cycles of start (one period of the 6 kHz tone), with offset, gain, pole and code delay fitted, and
everything else in the 20 kHz band counted as error. The modulator's in-band quantisation noise (96.6 dB below the
tone) is taken from a long ideal run.

Start-up gives no value on the extracted array because its check holds the final differential output to 0.4 V
within 8 mV, and the output settles at 0.412 to 0.418 V over the four corners. The extraction that
`signoff` makes adds 11.4 fF across every MIM unit, and a lone kit MIM cell extracted with the kit's Magic rules
shows the same capacitance. The kit's extraction style orders the MIM plane after metal 5, so the top plate does
not shield metal 4 from metal 3, although the MIM model already holds the capacitance between the plates. The
extracted array therefore reads about 3% above its full scale, which the tone's fitted gain of 1.03 shows too.
The row is open as a tool item, and `startup` on the schematic array stands in for it: 14.66 us at tt and
15.96 us at ss_cold, final differential output 0.396 V (`signoff sim --schematic`, 2026-12-26, before the logic
NMOS were split into narrow fingers). All four corners now run through inside CI, in 10 to 13.5 minutes each.
The bench makes its static code 6 with a ring of flip-flops in place of the selector in `d_cosim`, whose Icarus
shim had stopped the run at tt on a time reversal during the supply ramp. Open rows and unbuilt parts are
listed, with their figures and causes, in `signoff/pending`, which `make test` prints.

The drawn array is one Magic script, `layout/dac_array.tcl`, built from the kit's device generators: 16 unit
capacitors in a 6 x 6 common-centroid grid with a ring of 20 dummies, each element's negative unit the 180-degree
image of its positive unit, every unit with the same stub and strap length, and the 64 reference and top-plate
switches in two tiers above and below the array.

![dac_array layout](doc/dac_array.png)

## Running it

You need ngspice 45 with XSPICE and its `ivlng` code model, Icarus Verilog 13, Magic with the SKY130 PDK under
`$PDK_ROOT`, GNU Make, Python 3 with NumPy and pytest, and `signoff`, the sign-off command that judges the
project's figures against its specification, runs DRC and LVS on the drawn array and simulates its extraction.
Only a last line of `SIGNOFF PASS` from `signoff` means signed off. `SIGNOFF OPEN` means that every miss is on
the list of open items in `signoff/pending`.

```
make          # draws the array and runs the whole circuit at typical: the tone bench at tt, with its SNDR
make test     # what CI runs: pytest, signoff run on each configuration in signoff/, and the open items
```

`.ci/run` installs the Python packages and calls `make test`. To run one bench at one corner while you work, use
`signoff sim signoff/lightstepdac.toml BENCH --corner CORNER`. Longer runs that CI does not make, with their
results recorded in `doc/design_notes.md` or `doc/crossings.md`:

| Target | What it runs |
|---|---|
| `make convergence` | a 300-cycle tone at tt and ss_cold with the long-run solver settings against reference runs, both integration methods |
| `make budget_mismatch` | test mode with the unit capacitors drawn at the budgeted 0.25%, five fixed seeds |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges |
| `make tone_ff_cold` | the tone at ff_cold without CI's 45-minute time-out |
| `make startup_ff_cold` | start-up at ff_cold without CI's 30-minute time-out |

The clean-clone CI run of f253e54 took 57 minutes (3416 s) on 8 cores, with 8 jobs for the core and 2 for the
array, nothing beside the clone and an empty HOME. Each ngspice run is single-threaded. Minutes of each bench in
that run, summed over its corners and seeds (the wall time of each run, beside the rest of CI):

| Bench | Minutes | Longest run |
|---|---|---|
| `stability` | 101.4 | tt, 34.4 |
| `tone` | 87.5 | ss_cold, 24.2 |
| `test_mode` | 74.6 | tt seed 1, 9.4 |
| `startup` | 48.0 | ss_cold, 13.5 |
| `array_test_mode` (`dac_array.toml`) | 34.2 | ff_cold, 9.1 |
| `settling` | 19.8 | ff_cold, 5.3 |
| `bit_probe` | 8.0, and 7.0 for the planted latch fault | ff_cold, 2.4 |
| `filter_step` | 8.2 | ff_cold, 2.1 |
| `noise` | 4.0 | ff_cold, 1.1 |
| `device_stress` | 3.8 | ss_cold, 1.1 |
| `power` | 3.0 | tt, 3.0 |

A second clean-clone run, of d1a4eb7 (the same circuits and benches, text changes only) with the locked files
beside the clone, took 52 minutes (3148 s), passed the lock check and gave the same figures to the printed digits.
That is 399 CPU-minutes, against about 520 in the run of aa7421c (94 minutes) and 83 minutes for 3c15ece. The run
still misses CI's 45-minute limit: `signoff` starts the benches in the order of the specification's rows and runs
the planted fault after them, and `stability`, begun 20 minutes in, ends last at tt. Each of its held points solves
the operating point of two whole cores once for the check and again for each of its twelve `ac` runs (ci_time in
`signoff/pending`). A whole-core cycle costs 2.0 to 2.5 s at every corner beside the rest of CI.

## Operation

Each element's positive capacitor samples VREFP when its bit is 1 (VREFN when 0) in phase 1, with its top plate
at VCMI, and swaps to the other reference in phase 2 with its top plate on the summing node. The negative
capacitor takes the opposite references. The damping capacitor Cd of each side samples its output in phase 1 and
returns the charge with the opposite sign in phase 2, which makes the integrator lossy. With N the number of
elements high less the number low (N = 2 CODE - 8), the settled output is 0.1 V x N and the corner is
fs ln(1/p) / 2 pi with p = 1 - Cd/CI.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| CLK | in | 3.072 MHz, 50% duty; phase 1 while CLK is high, phase 2 from its falling edge |
| CLKD | out | selector clock, rising about 2 ns after phase 2 starts |
| CODE[3:0] | in | selector input, 0 to 8; 9 to 15 saturate to 8 and raise OVERRANGE |
| TEST_EN, TEST_SEL[2:0] | in | test mode: ELEM is one-hot at TEST_SEL and the DWA pointer holds |
| RST_N | in | active low; ELEM resets to 8'b0000_1111 (zero output) with the pointer at 0 |
| ELEM[7:0], OVERRANGE | out | selector outputs, registered on CLKD |
| VREFP, VREFN | in | 1.35 V and 0.45 V |
| VCM, VCMI | in | 0.9 V output and 0.4 V input common mode |
| IBIAS | in | 10 uA into the IP |
| OUTP, OUTN | out | differential output, 5 pF load on each side in every bench |

CODE must change after the rising edge of CLK and hold until CLKD has risen in the next phase 2. The bench
modulator launches each code on CLK's rising edge, and the selector captures it on CLKD about half a period later,
while the bit latches of plate_select are closed. The latches are transparent only while PH1 is high, and ELEM
drives only transistor gates in them, so its edges in phase 2 cannot disturb a held bit.

In test mode every reading is nominally -0.6 V (N = -6), and an element whose weight is 1% off moves its reading
by 1% of a unit step (2 mV). The `test_mode` bench holds each selection for 24 cycles (48 for the first) and reads
the mean of exactly its last 8 whole cycles, as a DC meter with a settling delay would.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and `dac_core.spice`, the top level |
| `layout/dac_array.tcl` | the Magic script that draws the array from the kit's device generators |
| `rtl/element_selector.sv` | the DWA element selector with test mode |
| `benches/` | ngspice decks of the whole core and of each block, and their fixtures |
| `benches/logic/dac_stimulus.sv` | the bench second-order modulator around the selector, run in `d_cosim` |
| `analysis/` | the SNDR, cycle and device-stress measurements, run after each deck |
| `scripts/` | the convergence, budgeted-mismatch and crossing runs |
| `tests/` | pytest tests of the measurements, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the copied locked limits and the open items |
| `doc/design_review.rst` | the design review's findings and what covers each |
| `doc/design_notes.md` | design failures met on the way, with cause and fix |
| `doc/crossings.md` | the figures of `make crossings`, generated by `scripts/crossings.py` |
