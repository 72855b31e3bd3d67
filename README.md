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

RESULTS_TABLE

LAYOUT_TEXT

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

CPU_TEXT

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
