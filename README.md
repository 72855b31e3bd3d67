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
 VREFP, VREFN, VCM, VCMI (from outside, through 200 Ohm onto 100 pF in every bench)
```

## Results

Every figure below comes from the transistor netlists with the drawn array extracted (C only), in the
clean-clone CI run of commit ed02c41 on 2026-12-26 (`.ci/run` on 8 cores, nothing beside the clone, empty HOME),
which ran `signoff run` on `signoff/lightstepdac.toml` and `signoff/dac_array.toml` side by side. The noise row
is an estimate on the same netlists, as described below. The run ended in SIGNOFF PASS for `dac_array.toml` and SIGNOFF FAIL for
`lightstepdac.toml`, on two items: `function` at ff_cold (79.46 dB), which `signoff/pending` now lists, and the
planted latch fault, whose four `bit_probe` runs the post step refused because a latched bit never toggled.
The post now counts such a bit as wrong cycles (21 on the same fault records at tt and ff_cold, none on the
run's own records). Neither change moves a figure below. Corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C),
ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), with the kit's high resistors and capacitors at the slow
corners and low ones at ff_cold. The run's figures are in `build/signoff/*/spec/table.md`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Whole circuit, -3 dBFS 6 kHz tone, in-band SNDR over the whole band (`tone`) | at least 80 dB | 86.54 +/- 1.08 dB | 82.78 +/- 1.29 dB | 81.77 +/- 0.76 dB | 79.46 +/- 0.35 dB | open at ff_cold |
| Test mode, element error (`test_mode`) | at most 1% | 0.040% | 0.042% | 0.036% | 0.039% | met |
| Test mode with the kit's mismatch, 5 seeds at tt | at most 1% | 0.032% to 0.060% | | | | met |
| Element match of the drawn array (`array_test_mode`, `dac_array.toml`) | at most 1% | 0.040% | 0.042% | 0.036% | 0.039% | met (SIGNOFF PASS) |
| Settling, 0.1%, full-scale step (`settling`) | at most 150 ns | 112.3 ns | 138.5 ns | 108.8 ns | 94.5 ns | met |
| Lowest differential phase margin of every loop (`stability`) | at least 55 deg | 81.7 | 82.6 | 81.4 | 80.8 | met |
| Lowest common-mode phase margin of every loop (`stability`) | at least 55 deg | 71.6 | 72.4 | 72.5 | 70.7 | met |
| Filter corner (`filter_step`) | 90 to 110 kHz | 100.3 kHz | 100.0 kHz | 100.5 kHz | 100.4 kHz | met |
| In-band noise at 125 C, estimate from .noise with the sampled terms (`noise`) | at most 25 uVrms | 20.7 | 19.3 | 19.3 | 23.4 | met |
| Supply power with bias input, tt only (`power`) | at most 1.2 mW | 1.165 mW | | | | met |
| Start-up from either rail (`startup`) | at most 30 us | 14.66 us | 14.33 us | 15.96 us | 14.98 us | met |
| Latched bits against ELEM (`bit_probe`, project row) | 0 | 0 | 0 | 0 | 0 | met |
| Largest MOS terminal voltage (`device_stress`, project row) | at most 1.98 V | 1.91 V | 1.71 V | 1.71 V | 2.11 V | open at ff_cold |
| SNDR, model (`model`) | at least 80 dB | | | | | not built |
| Model against transistors (`model_levels`) | at most 0.5% | | | | | not built |
| Selector bench, reset test and flow | 0 failures, 0 unknowns, no violation or negative slack | | | | | not built |

The tone is read against the ideal lossy-integrator response to the modulator's own codes: 512 cycle means after
64 cycles of start (one period of the 6 kHz tone), with offset, gain, pole and code delay fitted. The harmonics of
the tone below 20 kHz are fitted as lines and counted in full. The rest of the in-band error is the power left in
the band's bins plus, for the part of the band that the fit took out, the residual's error density up to 60 kHz,
which reads white error without bias (within 0.1 dB over 400 seeds in `tests/test_measure.py`). Each tone figure
is given with the one-sigma spread of a single record (`sndr_spread_db`). The modulator's in-band quantisation
noise (96.6 dB below the tone) is taken from a long ideal run. The same fit gives the mean error of the cycles at
each code: codes 0 and 8 carry 36 to 173 uV a cycle over the four corners, while codes 1 to 7 stay within 46 uV. Most of the in-band error is a third harmonic from the start of phase 1, where Cd joins the
output within a few nanoseconds and the kick it leaves on the summing node compresses in the input pair. Codes 0
and 8 carry the compression of the largest phase-2 kicks (function in `signoff/pending`, the trace in
`doc/design_notes.md`).

The noise row is an estimate, because ngspice has no periodic noise analysis and its devices are silent in
transient. `noise` holds one copy of the core in each phase and runs `.noise` with each device's share. It counts
the held low-frequency output noise of phase 2, scaled by the gain of the switched circuit, (8 Cu + Cd) / Cd,
against the held gain, the OTA noise that the element units and Cd take away when PH2E opens and that Cd takes
away when PH1D opens (each node integrated to 1 GHz), and the sampled kT/C of every switched capacitor, in
root-sum-square. The sampled terms count every core device but the array and feedback switches, whose own
noise is the kT/C term. The noise of the reference and common-mode sources outside the IP is not counted. A
seeded whole-core transient at tt and 125 C (`make noise_check`) reads 146.9 +/- 8.7 uV a cycle of sampled error
from a known generator in the OTA, where the estimate's method predicts 149.0 uV.

The `test_mode_mismatch` figures carry the kit's own MIM mismatch (about 0.042% a unit), not the 0.25% of the
budget, which `make budget_mismatch` draws. The power figure excludes the selector, which runs as RTL in
`d_cosim`.

Start-up is shown on two whole cores in one run, both at code 6 (N = 4). The low core's supply, references and
bias current ramp from zero in 10 us with its outputs at ground, and it is timed from the start of the ramp. The
high core's supply, references and bias are up from the start, a bench PMOS holds both its outputs at the supply
until a 1 ns edge releases them at 4 us, and it is timed from the release. The figure is the later of the two:
the end of the last cycle whose mean lies more than 10 mV in common mode, or 8 mV differential, from the run's own
final values. On release the high core's common mode falls to about 60 mV within 0.4 us, because the CMFB has
turned the output sinks fully on against the clamp, and the core then starts as from ground. The check refuses
a final common mode more than 50 mV from 0.9 V and a final differential output more than 10% from 0.1 N V.

Full scale on the extracted array reads 3 to 4% high: the final differential output at code 6 settles at
0.412 to 0.417 V instead of 0.4 V, and the tone fits a gain of 1.030 to 1.044. Magic's extraction with the kit's rules puts
11.4 fF between the plates of each 11.03 um MIM unit, about 10 fF of which the MIM model already holds, because
the kit's extraction style orders the MIM plane after metal 5. Ratios and matching are not affected.

The drawn array is one Magic script, `layout/dac_array.tcl`, built from the kit's device generators: 16 unit
capacitors in a 6 x 6 common-centroid grid with a ring of 20 dummies, each element's negative unit the 180-degree
image of its positive unit, every unit with the same stub and strap length, and the 64 reference and top-plate
switches in two tiers above and below the array. The lower switches are mirrored, so every switch has its drain
on the same side. Grounded lines on metal 3 and metal 4 run down every strap channel and between the unit rows,
the bottom-plate straps cross the buses on metal 4 over a grounded metal 3 band, and a grounded metal 5 plate
covers the array. Each summing bus ends at its own riser, and the SUMP riser is the image of the SUMN riser. After
every `array_test_mode` run, `analysis/array_weights.py` prints each element's weight from the extracted netlist:
the eight weights span 0.021 fF (0.008% of a unit) at every corner, where the array without the
shields spanned 0.815 fF (0.31%).

![dac_array layout](doc/dac_array.png)

Open rows and unbuilt parts are listed with their figures and causes in `signoff/pending`, which `make test`
prints. The real-number model, the selector's own bench, reset test and flow, and the datasheet are not built yet.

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
| `make noise_check` | a seeded whole-core transient at tt and 125 C, with and without a known generator in the OTA, against the sampled-noise estimate |

The whole-core decks run under KLU, reltol 2e-3, Gear and a 5 ns step limit, and each ngspice run is
single-threaded. The clean-clone CI run of ed02c41 took 99 minutes (5963 s) on 8 cores, with 8 jobs for the core and 2
for the array, nothing beside the clone and an empty HOME. That is over the 45 minutes that CI may take and the
30 it aims at (ci_time in `signoff/pending`). The tone (39 to 45 minutes a corner) and stability (44 to 52 minutes
a corner), which signoff starts one after the other in the order of the specification's rows, set the time.
The table gives the minutes of each bench in that run, summed over its corners and seeds (the wall time of each
run beside the rest of CI), against a budget that fits the whole specification into 360 CPU-minutes, 45 minutes
on 8 cores, with a reserve of about 120 for the model's block runs (20), the nine-level comparison on
transistors (70), the selector's flow (10) and two more planted faults (20).

| Bench | Minutes | Longest run | Budget |
|---|---|---|---|
| `stability` | 173.0 | ss_hot, 52.1 | 30 |
| `tone` | 171.4 | ff_cold, 45.1 | 80 |
| `test_mode` (four corners and five mismatch seeds) | 145.8 | ff_cold, 19.3 | 40 |
| `startup` | 79.8 | ff_cold, 21.5 | 20 |
| `array_test_mode` (`dac_array.toml`) | 68.7 | ss_hot, 18.6 | 20 |
| `settling` | 31.6 | ff_cold, 9.9 | 10 |
| `filter_step` | 17.8 | ff_cold, 5.0 | 6 |
| `noise` | 15.6 | ff_cold, 4.3 | 8 |
| `bit_probe`, and the planted latch fault | 14.6, and four runs in 296 s for the fault | ff_cold, 4.0 | 6 |
| `device_stress` | 7.4 | ss_cold, 2.0 | 3 |
| `power` | 5.8 | tt, 5.8 | 3 |

On a slower machine of 8 cores the clean-clone run of 93f594f took 163 minutes, each run 1.3 to 1.7 times as
long, and `stability` at ss_hot reached its 90-minute time-out, so `lightstepdac.toml` ended SIGNOFF FAIL on that
item beside the listed rows. `stability` no longer runs its -0.4 V point, the mirror image of +0.4 V, which
removes a quarter of its operating-point solves.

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
| VREFP, VREFN | in | 1.35 V and 0.45 V, each with 100 pF at the pin (a few Ohm in series) behind at most 250 Ohm; more capacitance behind that resistance settles too slowly and fails the SNDR row (below) |
| VCM, VCMI | in | 0.9 V output and 0.4 V input common mode, through the same network as the references |
| IBIAS | in | 10 uA into the IP |
| OUTP, OUTN | out | differential output, 5 pF load on each side in every bench |

Each reference pin takes 0.225 pC for every element whose bit repeats as phase 1 starts (0 to 1.8 pC) and 1.8 pC as
phase 2 starts, at most 3.6 pC a cycle (11 uA). The history-dependent part must be gone to within 90 uV before PH1E
falls, 141.6 ns after phase 1 starts at ss_cold, or it folds into the band above the SNDR row. The benches use 200
Ohm, 100 pF and 1 Ohm, which leave at most 21 uV after eight repeated bits by calculation (1.8 pC drawn from the
pin capacitance as the bottom plates switch a few ns into phase 1, decaying with the network's time constant for
about 135 ns until PH1E falls), and `startup` reads 5.1 to 11.7 uV over the four corners (CI run of ed02c41) at
VREFP just before PH1E falls. The same calculation gives about 83 uV for 100 pF behind 250 Ohm with 2 Ohm in
series, the edge of the table's network, which no bench runs. More capacitance behind the same resistance settles
more slowly and leaves more, not less: 150 pF behind 200 Ohm leaves about 130 uV, 120 pF behind 250 Ohm about 170
uV and 1 nF behind 250 Ohm about 1 mV, which fails the SNDR row. A capacitor above 100 pF, its tolerance included,
needs less resistance: 110 pF at most 230 Ohm and 120 pF at most 215 Ohm. VCM and VCMI see opposite charges from
the two sides at a settled common mode, so their error reaches the output as common mode to first order.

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
| `analysis/` | the SNDR, cycle, noise, element-weight and device-stress measurements, run after each deck |
| `scripts/` | the convergence, budgeted-mismatch and crossing runs |
| `tests/` | pytest tests of the measurements, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the copied locked limits and the open items |
| `doc/design_review.rst` | the design review's findings and what covers each |
| `doc/design_notes.md` | design failures met on the way, with cause and fix, and the runs behind them |
| `doc/crossings.md` | the figures of `make crossings`, generated by `scripts/crossings.py` |
