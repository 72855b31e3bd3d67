# Design notes

Each entry is a design failure met while building lightstepdac, with its cause and the fix. Figures name the bench
and corner that showed them.

## Bias and OTA

- A plain folded cascode gave 68 to 76 dB of DC gain (`ota_gain`, tt), because the folding node carries the drain
  conductance of 300 uA. The NMOS cascodes are now regulated by a weak-inversion lvt booster with a 4 uA load, which
  gives 89 to 93 dB.
- The first booster (lvt 20/1) lifted the folding node to 0.455 V, so the cascode left saturation with the output at
  0.5 V. The booster device is now 200/0.5.
- The VBPC generator left 0.31 V on the top current sources at ss_hot. Its triode device went from 3/3 to 6/2.5 and
  the PMOS cascodes from 300 um to 600 um.
- A narrow 3.5 um sink replica against 70 um sinks made the VBN-biased sink run 14% high. Sinks are now built from
  the same finger as the replicas, and the replicas run the OTA's current density.
- VBNC came only from the bias loop itself, which had a zero-current state with IBIAS floating high. An NMOS
  follower from IBIAS onto VBNC, off in operation, starts it.

- The booster of the first OTA set the folding node at its own gate-source voltage (0.45 V at ss_cold), so the
  NMOS cascodes left saturation below about 0.55 V at the output. Each NMOS cascode now has its own booster with a
  PMOS lvt input pair, which holds the folding node at FOLDREF, 5 uA through a 52 kOhm res_high_po resistor (0.22
  to 0.30 V over the corners). A first reference copied from the triode bias replica sat at 0.27 V at ff_cold but
  0.40 V at ss_hot, where the cascodes had -46 mV of margin at 0.5 V, so the resistor took its place.
- A regular-threshold 2/1 PMOS mirror in the NMOS booster needed 1.27 V of gate drive at ss_cold, which starved
  the booster's cascode. The mirror is lvt.
- With the PMOS cascodes unboosted, 1/A rose by 8.3e-5 to 1.07e-4 out to +/-0.32 V a side at ss_hot and the gain
  was 57.4 dB at +/-0.4 V. The PMOS cascodes (now 1200/1) got boosters with NMOS lvt inputs, which hold the top
  node at a replica (TOPREF): 1.29e-5 and 83.3 dB at ss_hot (`ota_gain`).
- Wider PMOS cascodes with an unscaled VBPC replica lowered the top node to -15 mV of margin at ss_hot. The
  replica follows the cascode density (46 um) and its triode device went from 6 to 8 um.
- The first NMOS boosters, with weak-inversion 16/0.5 inputs, crossed at 100 MHz with 10 to 20 degrees of margin
  (`stability`, which now breaks every booster loop at 0 V sources inside the OTA). Strong-inversion 1/1 inputs,
  3/0.5 cascodes and a 4/1 lvt mirror give 71 to 80 degrees at 24 to 41 MHz. The PMOS boosters cross at 3 to 5.5
  MHz, below the main loop, with 81 to 89 degrees. That is not the placement the booster rule asks for, and it is
  accepted only because the top node moves little in a step, which the settling figures show.
- The operating point of `ota_gain` failed gmin and source stepping at ss_cold because of the 1/1 start-up device
  of the bias. It is now 0.42/4, and the bias still starts in 8.4 us (`ota_bias_startup`).
- The held-phase operating point of `stability` at ss_cold fell back to a transient that stopped in a false state
  (outputs at 1.55 V, VCMFB at -0.27 V). Guesses for the bias lines, VCMFB and the OTA's internal nodes fix it.
  Guesses for the outputs and summing nodes broke the +/-0.4 V points and were dropped.
- With 10 uA PMOS boosters the whole core drew 1.1925 mW at tt. The PMOS boosters now run 6 uA tails and 4 uA
  sinks and the top reference 2.5 uA, for 1.1665 mW (`power`, schematic array).
- `cmfb_response` loaded VCMFB with 100 fF. It now carries the two kit sink devices of the OTA (182/4), and reads a
  gain of 0.737 and 38 cycles to settle at ss_cold.
- The noise estimate held each phase in `.noise` and added the sampled kT/C, and read 17.7 uVrms at tt and 125 C.
  It left out the OTA noise that the switches take with them when they open: the eight element units and Cd leave
  the summing nodes with the OTA's wideband noise when PH2E opens, and Cd leaves the output's when PH1D opens.
  `noise` now integrates both nodes to 1 GHz with each device's share, counts every core device but the array and
  feedback switches (whose own noise is the kT/C term), and scales the held low-frequency part by the switched
  circuit's gain (8 Cu + Cd) / Cd against the held phase-2 gain. With that the row read 31.97 uVrms at tt
  (`signoff sim noise`, 2026-12-26, run noise_tt1): sampled 25.7, low-frequency 16.5, kT/C 9.5.
- Three quarters of the sampled part came from the NMOS-cascode boosters. Their 1/1 um input pair ran at 3 uA with
  14 uS, against 85 uS in each sink and 38 uS in each mirror device, so the booster's input-referred noise was
  mostly its sinks', and it reaches the output through the folding-node capacitance above a few MHz. The input
  pair is now 16/1 um (38 uS in moderate inversion) with 0.28 pF on each booster output, and the row reads 20.76,
  19.35, 19.35 and 23.43 uVrms at tt, ss_hot, ss_cold and ff_cold at 125 C (`signoff sim noise`, 2026-12-26, runs
  noise1_*). An 8/1 um pair with 0.36 pF read 20.86 uVrms at tt. The folding sinks (1.3 mS each, two on each
  folding node, set by the VBN overdrive and the 0.22 to 0.30 V folding node) now give most of what is left.
- With the higher booster gm the NMOS boosters cross at 15 to 22 MHz with 70.7 to 85.1 degrees at the common-mode
  point (`stability`, first point only, runs stab1_* stopped after it), below the 24 to 41 MHz of the 1/1 um pair.
  Settling is unchanged: 133.9 ns at ss_hot and 87.8 ns at ff_cold (`signoff sim settling`, runs settle1_*).
- The sampled-noise estimate was checked against a whole-core transient on the changed OTA (`make noise_check`,
  tt at 125 C, 2026-12-26). A differential current of 0.5 mS times v(X) is placed between the OTA's folding nodes.
  In held `.noise` (`benches/noise_check_held.sp`), X carries the thermal noise of 1 MOhm, about 100 nV/rtHz
  referred to the input, which gives 497 uV across the summing nodes in phase 2 against 78 uV from the OTA's own
  devices. In the transient (`benches/noise_check.sp`, static code N = 0, 24 settling cycles and then 161 cycles),
  X is a `trrandom` Gaussian held for 2 ns with sigma 2.345 mV, whose density equals 4kTRx well past the
  circuit's bandwidth, drawn from the run's `.option seed` (1). A second run with the source at zero is otherwise
  identical. The difference of the two records is read once a cycle, 110 ns into phase 1, as the charge on CI,
  v(outp,outn) + v(sump,sumn), because the plain output carries 654 uV of white held noise against an error of
  149 uV a cycle while the charge on CI carries 26 uV. With the hold's sinc^2 weighted in, the held runs predict
  149.0 uV a cycle, and the transient reads 146.9 +/- 8.7 uV from var(s[n+1] - p s[n]) with p = 0.815, a ratio
  of 0.986. The charge that a switch takes away when it opens therefore carries the node's noise over its whole
  bandwidth, as `noise` assumes. Only one seed and only tt were run. Both transients ran under the long-run
  settings, 33 minutes each (about 12 s a cycle with the 2 ns breakpoints), and without the source the charge on
  CI moved by less than 0.1 uV over the record. The check covers the sampling model, not the kit's thermal-noise
  model.
- The PMOS cascodes keep 12.2 mV of vds - vdsat at 1.306 V on the output at ss_hot, while the top sources keep
  92 mV (`ota_gain`). A top-node replica cascode at 1.5 times the cascode density (15/1 um against 23/1 um) lifted
  TOPREF and gave 36.8 mV on the cascodes and 68.8 mV on the top sources at ss_hot, with the top sources at 61.9 mV
  at tt and 55.5 mV at ff_cold (`signoff sim ota_gain`, runs otagain2_*). It was not kept, because `ota_gain` at
  ss_cold then lost several of its held swing points (gmin and source stepping failed and the transient operating
  point stopped on a time step too small), where the same bench with only the booster change solves all eleven
  (runs otagain3_ss_cold and otagain_boost_ss_cold). The held points of `stability` and `noise` would meet the
  same solve.

## Clock generator and array

- Non-overlap, lead and lag were 1.1, 1.1 and 0.9 ns at ff_cold (`clock_phases`). Larger delay elements fixed them
  but narrowed PH2 at ss_cold to 153.4 ns, which a phase-2 skew recovered.
- The delay inverters had falling leads of 3.3 ns against 1.8 ns rising, which wasted PH2 width. They were balanced.
- The first clock generator built its delays from chains of minimum inverters, 80 transistors in all, and every edge
  of every chain cost the whole-core run time steps. Long-channel delay stages now set the gaps with 46 transistors.
  `clock_phases` after the change reads a non-overlap of 2.2 ns and leads and lags of 1.16 ns at ff_cold, and PH2 at
  least 156 ns wide at every corner.
- Whole-core runs at ff_cold cost four to five times as much as at tt: a 10-cycle tone probe needed 53,208 Newton
  iterations at ff_cold and 6,420 at tt, with about 225 time points a cycle at both, and a tt run at -40 C needed
  29,563. Flat parts of the cycle take 2.5 iterations a point, so the cost sits at the clock edges. The clock
  generator is the cause: the same core driven by ideal phases with the ff_cold edge times needed 12,400, and
  the clock generator alone with capacitive loads about 10,000 to 14,000 more. Its long-channel delay stages
  also drive their own outputs 0.8 V beyond the rails at ff_cold, by channel charge as their gates switch. A
  version with minimum-length switching devices and static-gate long devices as resistors removed those
  excursions, but the NAND outputs of the non-overlap latch still dip to -0.69 V, and the probe only fell to
  about 90% of its iterations. Tolerances, `gmin`, `gshunt`, `cshunt`, `itl4`, Gear and a 1 ns step limit made no
  useful difference. The clock generator is unchanged for now, and the tone and startup benches at ff_cold run
  into their time-outs.
- Under the real gate loads of the core (`clock_phases` now carries the latch, decode, top-plate, Cd and CMFB
  switch gates as kit devices and 60 fF of wire a net), the old generator's NOR stack nodes went to -4.1 V at
  ff_cold, because the switching long PMOS devices dumped their channel charge on them. The generator now takes
  its gaps from res_high_po and MIM delays with minimum-length switching devices: non-overlap 2.51 to 5.17 ns,
  leads and lags at least 1.22 ns and PH2 at least 156.6 ns wide over the four corners, inner nodes within 89 mV
  of the rails. Moving the skew resistor to the drain side of XMSKP first narrowed PH2 at ss_cold to 154.9 ns, and
  a 100 um resistor restored 156.6 ns.
- The new generator did not change the cost at ff_cold: a 10-cycle `cost_probe` needs 60,798 Newton iterations
  there against 11,339 at tt (55,745 and 11,525 before). Six recorded attempts (narrower phase drivers, minimum
  bootstrap inverters, slower falling edges, a different VCMFB start) moved it by at most 10%. On 4-cycle copies at
  ff_cold the cost follows temperature (4,745 iterations at 27 C against 25,813 at -40 C), about 40% of it sits in
  the bootstrapped switches and 15% in the bench buffers, and two kit inverters with an unloaded output alone need
  5,732 iterations at -40 C against 2,217 at 27 C. Fast edges on lightly loaded nodes cost the kit's MOS model many
  Newton steps at -40 C, spread over the whole core. The tone at ff_cold still exceeds its time-out.

- Bisection on copies of `cost_probe` cut to four cycles, each cycle split by `stop when time` and `resume` into the
  rising-edge window, phase 1, the falling-edge window and phase 2 (`signoff sim cost_probe --corner ff_cold` on
  copies of the tree), shows that the extra cost at ff_cold sits entirely in the clock edges. The flat parts of the
  cycle take about 210 iterations over three cycles at both corners. Blocks were replaced one at a time by
  stand-ins: behavioural switches for the bootstrapped switches, and pulse sources with the ff_cold edge times of
  the phases for the clock generator. Iterations over the four cycles (tt 4,770 on the first circuit):

  | Circuit | ff_cold |
  |---|---|
  | as it was | 23,850 |
  | without the bench buffers | 19,938 |
  | ideal bootstrapped switches | 16,139 |
  | both | 10,467 |
  | both, and ideal clock phases | 3,685 |
  | new bench fixture (below) | 19,336 |
  | the same, ideal bootstrapped switches | 10,845 |
  | the same, ideal clock phases | 5,801 |

  With ideal phases the rest of the core, the real bootstrapped switches included, needs 5,801 at ff_cold, about 1.2
  times the whole core at tt, although the latch stack nodes of the plate-select logic still swing 0.50 V below
  ground and 0.47 V above VDD there. What remains sits in the clock generator and in the switches that it drives.
  The generator with the loads of `clock_phases` under the long-run settings needs 31,278 iterations in six cycles
  at ff_cold against 5,975 at tt (15,260 against 5,359 with ideal switches as loads). Its costliest events are those
  started by the 94 kOhm delay nodes (clk_s, f1 and f2 into the NOR gates of PH2E and PH1E, 600 to 1,100 iterations
  each over four cycles) and the turn-on and turn-off of the switches on PH1, PH1D and PH2 (580 to 1,820, about 200
  with ideal switches). At ff_cold the whole turn-on of a PH1D switch (CLKB, CLKD, P, G, K, CB and CT) falls inside
  one 107 ps time step, after the step had grown back from 1.7 ps. Three changes to the generator were tried, with
  ideal switches as loads, and not taken: 20 fF on any one of its twelve inner nodes (-16% to +16%), 20 fF on all
  twelve (-16%), and NAND gates fed by squaring inverters in place of the NOR gates (+18%). A run with `itl4=40`
  gave the same count to the iteration, so no point reaches the iteration limit: the points at the edges converge
  slowly rather than fail. This is open.

  The tone at ff_cold without CI's time-out (`make tone_ff_cold` on 4876707, the circuit as it stands, 577
  cycles read as 512 after 64, run beside other jobs) reads 81.64 dB in-band SNDR with a fitted gain of 1.044 and
  a corner of 100.0 kHz. It took 104 minutes, 10.8 s a cycle against 2.2 to 2.5 s at the other corners, so the
  row meets its limit at ff_cold but cannot be read inside CI's 45-minute time-out.
- The cost at ff_cold comes from the kit's NMOS model bins, not from the circuit's edges. A lone kit inverter
  (NMOS 1/0.15, PMOS 2/0.15, unloaded) driven by a 1 ns edge for ten cycles needs 4,194 Newton iterations at ff
  and -40 C against 2,088 at 27 C; at tt and ss, -40 C costs what 27 C does, and an NMOS with a resistor load
  shows the extra cost where a PMOS with one does not. Over the NMOS widths at L = 0.15 um, 0.42 to 0.74 um cost
  2,055 to 2,121 iterations at ff and -40 C, and 0.84, 1, 1.5, 2, 3, 4, 5 and 7 um cost 3,294 to 5,754; L = 0.17
  um and longer cost about 2,100 at 1 and 3 um (5 um at 0.18 um costs 3,542 again), and a 2 or 3 um device in
  four fingers costs 2,068 and 2,133, since the kit bins by the width of a finger (small decks, 2026-12-26).
  A trial on a copy of the tree split every NMOS of 0.84 um and wider at L = 0.15 um outside the drawn array
  (clock generator, plate-select logic, bootstrapped switches, CMFB, feedback switches and the bench drivers)
  into fingers of at most 0.74 um, with the diffusion values of one finger. A 10-cycle `cost_probe` at ff_cold
  then needed 11,873 Newton iterations on the extracted array against 48,443, and `tone` at ff_cold read
  81.67 dB in 17.5 minutes (1.81 s a cycle) against 104 minutes. In the same trial `tone` read 85.51 dB at tt
  (86.68 before) and 80.83 dB at ss_hot (92.75 before), `stability` 73.6/80.2 deg at ss_hot, 75.2/78.0 at
  ss_cold and 71.6/78.7 at ff_cold, `bit_probe` no error at ff_cold and `device_stress` 2.106 V at ff_cold and
  1.914 V at tt (`signoff sim`, folders `build/v_*` of the trial).
- The 12 dB lost at ss_hot in that trial was not the split but the long-run solver settings. Splitting the
  devices of one part of the tree at a time gave `tone` at ss_hot 93.40 dB (all but the feedback switches),
  86.81 dB (logic and bench drivers only), 91.69 dB (feedback switches only) and 82.09 dB (the four 1 um CMFB
  switches only), with the in-band error made of the second and third harmonics (2.8 to 27.9 uV and 1.8 to
  15.3 uV). No device explains a spread that does not add up, and the figure follows the solver: with
  reltol 1e-3 the unsplit and split trees read 90.68 and 91.89 dB at ss_hot, and with trtol 1 (no xtrtol)
  93.47 and 92.96 dB, where reltol 2e-3 had given 92.75 and 80.83 dB (copies of the `signoff sim` run
  folders run again with only the option line changed, 2026-12-26). So under the long-run settings the tone's
  in-band error carries a solver error of about 10 uV at tt and up to 30 uV at ss_hot, of the size that
  `make convergence` found, and single figures near 80 dB are read with that in mind (long_run_settings in
  signoff/pending).
- The split is taken: every NMOS of L = 0.15 um outside the drawn array is now drawn in fingers of at most
  0.74 um, with the diffusion areas and perimeters of the finger layout (shared inner diffusions). On that tree
  `tone` reads 85.36 dB at tt, 94.40 dB at ss_hot, 85.99 dB at ss_cold and 80.50 dB at ff_cold (2.4 s a cycle
  beside seven other runs), under the long-run settings (`signoff sim`, build/t_* of the working tree,
  2026-12-26).
- With reltol 1e-3 in place of 2e-3 the same tree reads 81.66 dB at tt, 92.94 dB at ss_hot and 84.30 dB at
  ss_cold, and 46.31 dB at ff_cold: there the record holds one cycle, 427 cycles in, whose mean is 86 mV off
  the fitted response, and the rest of the record reads about 0.3 mV rms of error. The same deck run to 440
  cycles with the bits saved (`bit_probe`'s probes plus PH1E and PH2E, a copy of the run folder) shows it: in
  cycle 426, with PH1 low and the latches holding 10000001, five held bits (1, 2, 3, 5 and 6) jump from 0 to
  about 1.5 V within one 0.18 ns time step at the PH2D rise, while ELEM is steady and changes only 2.2 ns later,
  and then stay high for the cycle. Bits 1 and 2 reach 1.50 and 1.30 V while PH2D has risen only 0.35 V, so no
  coupling explains the step: the solver accepted a step that lands the latches in their other state (the
  long-run settings loosen its truncation check with xtrtol 7; which setting lets the step stand was not
  run). The latches hold the other 439 cycles, and `bit_probe` found no error over 60 cycles at any corner.
  This is open (latch_jumps in signoff/pending); the held node of the bit latch and its hold stage, next to
  the decode gates that PH2D switches, are where to look.
- The clean-clone CI run of f253e54 (2026-12-26) met every row it measures except start-up (tool item) and
  device stress at ff_cold, and read `test_mode` with mismatch seed 2 at tt at 0.914%, against 0.068 to 0.161%
  for the other seeds. Element 6's reading carries the tail of a step of 36 mV that the output took four cycles
  into its hold. The same run folder run again to cycle 180 with the bits saved shows the same kind of event as
  at ff_cold: 171.6 ns into cycle 174, with PH1 low, PH2D low and ELEM steady (one-hot at element 6), six held
  zeros jump to 0.8 to 1.8 V in one 0.8 ns step, and four of them then sit near 0.85 V, the balance point of the
  latch, for the rest of the cycle. The cycle before takes the same timepoints with the bits at 0 V. Nothing in
  the circuit moves at that instant, so the solve moves the nodes. Copies of that folder run to cycle 180
  (2026-12-26) show that it is not the matrix solver: with Sparse in place of KLU the same six bits jump in
  the same cycle. With reltol 1e-3, or with trtol 1 (xtrtol dropped), no bit jumps in the 180 cycles, and
  with the plate-select netlist of 5c6688e (before its NMOS were split into narrow fingers) none jumps
  either, under the same settings and seed. So the split plate-select latch, under reltol 2e-3 and xtrtol 7,
  has a held state that a single accepted step can leave; which node gives way is not found yet. The row stays met, at 0.914%, and the event is open
  (latch_jumps in signoff/pending).

- `element_charge` drives ELEM from the selector RTL through the bench buffers, bit latches and decode of the
  whole core, as the tone does, and reads each element's plate voltages just before PH1E and PH2E fall. The
  charge it moves into the summing node is held against the reference, VCMI and summing-node voltages at the same
  instants. Over 31 cycles after 8 of start (extracted array, 2026-12-25) the largest error is 0.059% of a unit's
  swing at tt, 0.086% at ss_hot, 0.028% at ss_cold and 0.021% at ff_cold. It is the same in all eight elements
  and no larger in the cycles where an element toggles, so it is a common gain term and not the R3-11 signature.
  A latched bit changes at least 1.1 ns (ff_cold) to 2.3 ns away from the nearest PH1D rise or PH2D fall.

## Plate-select logic

Each element bit is held by a latch of two clocked inverters, transparent while PH1 is high, so ELEM drives only
gates. Two AOI22 gates decode the bit with PH1D and PH2D into SELPB and SELNB, and an inverter on each gives SELP
and SELN.

- `device_stress` missed 1.98 V at tt, ss_cold and ff_cold, with the latch and decode stacks on top at every
  corner. Inner stack nodes floated at a rail while their stack was open, and the next gate edge dumped its
  channel charge on them (li_p at 2.21 V and lh_n at -0.44 V at tt). Every inner stack node now has a path to a
  driven node for the whole cycle.
- In the input stage, a device gated by ph1_b holds li_n at VSS and one gated by ph1_d holds li_p at VDD while the
  latch holds, so the ELEM edges of phase 2 meet held nodes. ph1_d is PH1 again after two local inverters, which
  lets the li_p tie go only after XMLnIP2 has turned on.
- In the hold stage, the clock devices now sit at the rail and the bit devices next to elem_x. Devices gated by
  bit_b tie lh_n to VSS while the bit is low and lh_p to VDD while it is high. The logic is unchanged because bit
  and bit_b are never high together, and bit stays still while the latch holds.
- Each NMOS decode stack has a 0.42 um PMOS beside its phase device, which makes the stack node the inverse of that
  phase. Through the bit device it can only pull a select high, and a select is always high while that phase is
  low.
- A tie gated by bit_b would also keep the decode logic, but while a bit rises, bit and bit_b overlap by one
  inverter delay and would pull SELPB low inside the non-overlap gap. The phase-gated PMOS has no such window.

| Corner | Before (V) | After (V) | Worst device after | Worst plate-select device after |
|---|---|---|---|---|
| tt | 2.186 | 1.883 | xfeedback.xsan2.xmg gd | 1.874 V, xml?hn1 gs |
| ss_hot | 1.955 | 1.682 | xfeedback.xsan1.xmd gd | 1.673 V, xml6bp gd |
| ss_cold | 2.085 | 1.722 | xcmfb.xsxp1.xps gd | 1.706 V, xma?nna2 gd |
| ff_cold | 2.304 | 2.114 | xfeedback.xsan1.xmd gd | 2.099 V, xms0pp gd |

Each figure is one `signoff sim device_stress` run at that corner, before and after the change.

- At ff_cold the limit equals the supply, so any node pushed past a rail fails it. Every plate-select node now
  stays within 0.1 V of the rails there. The worst pair is SELP0 at 2.047 V and SELPB0 at -0.052 V at the end of
  the PH1D rising edge, on driven lines rather than floating ones. Outside the block, the bootstrapped Cd switches
  (2.11 V), the CMFB switches (2.08 V), the clock generator (2.03 V) and the bench's own kit buffers (2.09 V in the
  CLKD sense buffer) exceed 1.98 V too, so the row stays open at ff_cold.
- The bit latches still hold. `bit_probe` finds no bit error in 53 checked cycles at tt and at ss_cold, and the
  tone at tt reads 84.99 dB against 85.13 dB in the last CI run.
- The ties at the PH1 edges cannot reach a plate. In the `device_stress` records at tt, ss_cold and ff_cold, no
  SELP or SELN line rises above 3 mV once a non-overlap gap is 0.4 ns old.
- The ties barely move the solver cost. A 10-cycle `cost_probe` needs 59,909 Newton iterations at ff_cold against
  58,696 before, and 10,610 at tt against 11,165, so the kicked stack nodes were not the reason for the fivefold
  cost at ff_cold.

## Feedback network, bootstrapped switch and CMFB

- CI built from 14 plates of 29.32 um moved Cd/CI by +1.2% at the capacitance corners, because the kit's MIM edge
  term scales plates of other sizes differently. CI is now built from the unit of Cd plus one trim plate, and the
  ratio holds within 0.25% at every corner (`feedback_transfer`).
- At ff_cold the inner node K of the bootstrapped switches follows the boosted gate to 3.3 V in the phase-1 Cd
  switches (2.7 V in the others), so XMD sees up to 3.3 V across drain and gate (probe of 6 cycles, all nodes
  saved). XMK keeps K low only while the gate is discharged. XMH, a PMOS gated by CLKB, now holds K at VDD while
  the gate is boosted, and XMD sees at most 2.08 V at ff_cold (K kicked 0.1 V above VDD). XMD at 0.5 um would
  have lowered XMK's stress, but drew seven times the charge from IN at turn-off (-67.5 against -9.1 fC), so it
  stays 2 um.
- `device_stress` (the largest gate-source, gate-drain or drain-source voltage of any MOS in the core) first read
  2.45 V at ff_cold, in the decode stacks of the plate-select logic: a stack node dipped to -0.47 V when a bit fell
  while the phase device above it was off. The phase devices now sit at the rail, and the figure fell to 2.31 V at
  ff_cold, now in the hold stage of the new bit latch and still in the decode stacks, where falling gates couple
  floating stack nodes about 0.33 V below ground for well under a nanosecond. The bootstrapped Cd switches' gate
  to drain voltage also exceeds the supply at turn-on while OUT is well below IN. The plate-select part is
  closed under Plate-select logic, and the row stays open at ff_cold.
- At ff_cold the inner nodes of the switch went past VDD by coupling, not by a missing tie. K was kicked to
  2.076 V as the gate boosted, against a 1 um XMH, so XMD and XMH saw 2.114 V from drain to gate (CLKB was at -0.037 V
  at the same instant). P rose to 2.073 V at turn-off, after XPP had pulled it up, most likely because the top
  plate's recharge through XMT coupled into it through XMG. XMH is now 2 um and XPP 1 um, and XPP2 (0.5 um, gated
  by CLKD) holds P at VDD until XPS takes over at turn-on. K now peaks at 2.016 V and P at 2.018 V in the Cd
  switches (2.033 V and 2.043 V in the CMFB switches).
- A tie from K to the bottom plate, gated by the boosted gate, would keep K at IN while the switch is on. It
  cannot be used, because K must stay above VDD - Vt. Below that XMK opens and joins the gate to the bottom plate,
  and `switch_ron` at ff_cold read 1252 Ohm at 0.5 V and 8563 Ohm at 0.9 V in that trial.
- The worst switch pair at ff_cold is now XPH and XMG at 2.092 V in the phase-1 Cd switches, with P at 2.014 V
  and the gate at -0.078 V at turn-off (-0.055 V before). The gate reaches ground while the bottom plate is still
  falling, most likely coupled down through XMI and XPH, and XMD carries it on below ground. This is open.

| Figure (ff_cold) | Before | After |
|---|---|---|
| `device_stress`, Cd switches | 2.114 V (xsan1.xmd gd) | 2.092 V (xsan1.xph gd) |
| `device_stress`, CMFB switches | 2.081 V (xsxp2.xmh gd) | 2.069 V (xsxp1.xmh gd) |
| `device_stress`, whole core | 2.114 V | 2.098 V (xselect.xml6dp gd) |
| `switch_ron` at 0.5, 0.9 and 1.3 V | 96.9, 100.9, 104.5 Ohm | 96.8, 100.8, 104.3 Ohm |
| `switch_ron` charge from IN at turn-off | -9.1 fC | -10.8 fC |
| `feedback_transfer` Cd/CI | 0.18485 | 0.18482 |
| `feedback_transfer` Cd dump tau | 1.24 ns | 1.18 ns |
| `feedback_transfer` PH1D pin | 3.24 fF | 4.07 fF |

At ss_cold `switch_ron` reads 149.8, 163.7 and 177.5 Ohm (151.3, 165.5 and 179.8 Ohm before) and -9.8 fC at
turn-off (-12.7 fC before), and `feedback_transfer` gives Cd/CI = 0.18520 (0.18498 before) with a dump tau of
1.66 ns. `settling` at ss_hot reads 134.11 ns (134.2 ns before). The row at the other corners:

| Corner | Before | After | Worst device after |
|---|---|---|---|
| tt | 1.883 V | 1.868 V | xfeedback.xsan2.xmg gd |
| ss_hot | 1.682 V | 1.671 V | xcmfb.xsxn1.xmg gd |
| ss_cold | 1.722 V | 1.696 V | xselect.xma4pnbt ds |
| ff_cold | 2.114 V | 2.098 V | xselect.xml6dp gd |

Each figure after the change is one `signoff sim` run of that bench at that corner. The figures before are
runs on the tree before the change at ff_cold and for the block benches, and the plate-select record above at
tt, ss_hot and ss_cold.

- The row cannot be met at ff_cold by changes to single blocks. In the `device_stress` record after the change,
  1357 terminal pairs on 507 of the core's 666 devices exceed 1.98 V, 123 of them by more than 70 mV (1342 pairs
  on 500 devices before). Nearly all are ordinary CMOS gates: an inverter's output passes its rail by 20 to 70 mV
  while a fast input edge couples through the gate-drain capacitance, and the device that is off then sees more
  than the supply. Examples are ph1_d at 2.04 V and bit_b at 2.06 V in the bit latches, CLKD at 2.04 V and CLKB at
  -0.04 V in every bootstrapped switch, SELPB at -0.06 V in the plate-select drivers and clk_r at -0.02 V in the
  clock generator. With the supply at the limit, every such gate would need its overshoot held under a
  millivolt. The clock generator and the plate-select drivers are unchanged.

- In small decks of ten cycles, the bootstrapped switches cost little at ff_cold when an ideal 0.3 ns edge drives
  them (2,782 Newton iterations against 2,304 at tt, one 6/0.15 um switch), but 8,357 against 3,226 when a kit
  inverter pair drives the same edge into 170 fF (3,676 for the driver alone). Most of the excess fell on turn-off,
  and XMK was the device: without it (XMD on the gate) the run needed 5,262. Other changes moved it less (XI2
  removed 7,775, XPP 2 um 7,833, XPH removed 8,057, XMH removed 7,615, 5 fF on K 6,791, XMK 4/0.15 um 9,241, XMK
  2/0.5 um 6,631). XMK at 2/0.3 um (6,105) cut `cost_probe` at ff_cold from 48,443 to 41,175 iterations on top of
  the bench change below (a 1 fF change of a phase wire moved it by 23), but the slower gate discharge let XMB pull
  IN down through XMI. `switch_ron` at ff_cold read -25.2 fC drawn from IN at turn-off against -9.1 fC before, -14.7
  fC with XMK 4/0.3 um, and -33.6 fC with XMD at 2/0.3 um as well (which took the probe to 35,618). A weaker XMB
  (1/0.5 and 0.5/0.5 um) beside XMK 2/0.3 um recovered only part of it (-19.8 and -15.9 fC). XMK stays 2/0.15 um,
  and the cost of the switches is open.

## Benches and measurements

- The first whole-core run started from a DC operating point in which the summing nodes, having no DC path, sat at
  50 mV and the outputs at 60 mV, and the run crawled. The whole-core decks now start from `.ic` values at the
  summing nodes (0.4 V) and outputs (0.9 V). `startup` alone starts from the rails.
- `filter_step` first read 51.6 kHz at tt because the cycle mean that straddles the code step mixes two levels and
  spoiled the ratio fit. The fit now starts at the largest difference and reads 97.7 kHz on the same record.
- `filter_step` then read 88.2 kHz at ss_cold against 98.9 kHz at ss_hot. The ratio of the cycle-mean differences
  was 0.877 and 0.82 in the first two cycles after the step and 0.814 from then on at both corners, because the OTA
  slews after a step of four codes and the cycle means carry that shape. The fit now starts two differences after
  the largest and reads 100.2 to 100.3 kHz at ss_cold, ss_hot and ff_cold on the same records.
- `filter_step` ran with ngspice's default tolerances and a 1 ns step limit, at 6.9 s a cycle in CI (34.5 minutes
  over the four corners). It now runs under the long-run settings with the 5 ns limit of the other whole-core
  decks and reads 100.34 kHz at tt and 99.98 kHz at ss_cold in about 2 minutes a corner, against 100.3 kHz at
  both before (`signoff sim`, 2026-12-26); the corner sits in a 90 to 110 kHz window.
- A `d_cosim` plusarg with `=` broke the netlist parser, so the bench plusargs use `:` (`+mode:tone`).
- An XSPICE instance name that starts with `d` is read as a diode. Bridge instances start with `a`.
- `noise` first gave no output noise, because `.noise` needs an input source with an AC magnitude. The load sources
  carry `ac 1`. It then lost its capacitor sums, because `setplot const` hides vectors of the operating point plot.
  The sums are kept in variables across the noise plots.
- The whole-core decks ran at 4.5 s a cycle with ngspice's default tolerances and a 1 ns step limit. A 12-cycle and
  a 60-cycle tone probe compared settings by the cycle means of OUTP - OUTN. `chgtol=1e-12` ran four times faster
  but, with a 3 ns step limit, lost the state of four bit latches in one phase 2 as ELEM changed, which put a 74 mV
  error into the output. The long decks now use KLU, `reltol=2e-3`, `chgtol=1e-13`, `abstol=1e-9` and a 5 ns step
  limit, which moves cycle means by at most 62 uV against the default run and takes about 1.8 s a cycle with three
  runs side by side.
- Even so, the whole-core decks took 2.0 to 2.2 CPU seconds a cycle, and CI ran for hours. A 10-cycle probe showed
  why: with any XSPICE instance in the circuit (the bridges and `d_cosim`), ngspice lowers trtol from 7 to 1 and
  prints `Reducing trtol to 1 for xspice 'A' devices`, so `.option trtol` had no effect. The control variable
  `xtrtol=7`, set in the configuration's `[spice]` init, restores the usual value. The probe went from 17,469 to
  6,267 Newton iterations, and full tone runs at tt now take 0.67 to 0.76 s a cycle with five runs side by side.
  On the same circuit the tone figure moved from 74.2 dB to 73.3 dB, within the spread of 73.3 to 73.9 dB that
  `reltol` of 1e-3 or 2e-3 gives. A 20 ns step limit instead of 5 ns saved another 20% but read 86.7 dB against
  90.1 dB on the final circuit, so the 5 ns limit stays.
- With xtrtol=7 and the trapezoidal rule, one test-mode run with mismatch (sample 1 at tt) read 4.15%, because one
  element's reading carried a one-cycle code error three cycles before the next selection. The bit-latch and
  bench-buffer nodes rang from step to step (alternating signs of a few mV to 70 mV), as the trapezoidal rule does
  on stiff nodes. The same run under Gear integration reads 0.045%, so the long decks now use `method=gear`.
- The settling post failed at ss_cold, because NumPy refuses `float()` of a one-element array. It takes the
  element.
- The tone measure counted only bins 8 to 13 of the 2048-point spectrum as noise, so unshaped in-band error read
  high, and its 2048-cycle record was the largest single cost of CI. `tone` now records 1024 cycle means after 64
  cycles of start, fits the ideal lossy-integrator response to the modulator's own codes (offset, gain, pole and the
  code delay), and counts everything left in the band as error: the tone's harmonics as fitted lines and the rest
  from a plain periodogram scaled to the exact band. The modulator's in-band quantisation noise, which a short
  record cannot resolve, comes from a 65,536-cycle ideal run of the same tone and filter. In the pytest tests a
  flat in-band error reads within 0.1 dB of its known power, and 1024-cycle records at three start offsets read
  within 0.5 dB of a 16,448-cycle record with the same mismatch, distortion and noise. A Blackman-Harris window on
  the residual read up to 1.5 dB optimistic, because its main lobe carried the last in-band bins out of the band.
- `make convergence` ran a 300-cycle tone (the `bit_probe` deck) at tt and at ss_cold with the long-run settings
  and with a reference (ngspice's default tolerances, trtol 1, a 1 ns step limit), each under Gear and the
  trapezoidal rule, and compared the cycle means from cycle 64 on. The two references agree within 3.0 uV rms in
  band at tt and 1.4 uV at ss_cold, so the circuit no longer depends on the integration method. At tt the
  long-run settings differ from the references by 9.7 to 10.0 uV in band under Gear (5.1 uV under the trapezoidal
  rule), inside the 13 uV that an 80 dB row allows. At ss_cold they differ by 52 to 53 uV in band under Gear, with
  a mean offset of -40 uV, and under the trapezoidal rule the long-run run printed 582 "time reversal" errors of
  `d_cosim`. The long-run settings therefore do not stand at ss_cold, and the row figures there carry an error of
  that size. The tt base ran before the array was drawn and the ss_cold base before the OTA rework. This is open.
- `noise` at tt (125 C) read 187.5 uVrms, 187 uVrms of it OTA noise of the phase-2 copy. That copy holds its
  element bits in the plate-select latches with PH1 low, where each latch is two inverters in a loop, which also
  has a DC solution at the inverters' trip point. Gmin stepping found that one, with every bit at 0.92 V whatever
  the `.nodeset` values asked for, and the bench's check never looked at the bits. The latches' gain at that
  point put their noise on the select lines. The real circuit never sits there, because each bit is written in
  phase 1. The held fixture now ties each latch's input-side node (`elemK_x`) to its held level through 1 kOhm
  (`held_latches` in `benches/common/loop_fixtures.spice`). That outweighs the hold stage, so the held state is
  the only solution, and it carries no current there. Both held benches also check the bits in the operating
  point, and because every `ac` and `noise` analysis solves the operating point again, each one reads 40 device
  voltages back (both OTAs, their bias ends and the latches) and fails if any of them moved by more than 10 mV.
  In `stability` at tt every ac of the common-mode point found the checked point (12 analyses).
  At 125 C the bench now reads:

  | Corner | OTA, phase 1 | OTA, phase 2 | kT/C | Total |
  |---|---|---|---|---|
  | tt | 11.81 uVrms | 14.91 uVrms | 9.52 uVrms | 17.69 uVrms |
  | ss_hot | 10.72 uVrms | 13.54 uVrms | 8.94 uVrms | 16.23 uVrms |
  | ss_cold | 10.72 uVrms | 13.54 uVrms | 8.94 uVrms | 16.23 uVrms |
  | ff_cold | 13.79 uVrms | 17.38 uVrms | 10.18 uVrms | 20.15 uVrms |
- `stability` at ss_cold gave no figure. Dynamic and true gmin stepping and source stepping all failed, and the
  transient operating point that ngspice fell back to stopped far from any DC solution (outputs 1.55 to 1.59 V,
  summing nodes 0.85 to 0.94 V, VCMFB -0.27 and -0.20 V), because the held paths have time constants of
  milliseconds. Two things were wrong in the held bench, and the circuit itself was not changed.
  - A walk of the flattened held netlist at the tt operating point, with conducting devices as shorts and off
    devices and capacitors as opens, found 34 nodes with no DC path. All of them are inner nodes of clocked
    stacks between two off devices: the latch input or hold stage of every bit, one NMOS stack of every
    plate-select decoder and the series PMOS pair of one phase-start gate in the clock generator. Operating
    points solved at ss_cold with gmin at 1e-12 and at 1e-10 found 40 more, behind pass devices that end in weak
    inversion, which moved by 0.09 to 0.17 V. The fixtures `held_stacks_ph1` and `held_stacks_ph2` in
    `benches/common/loop_fixtures.spice` tie each of them to its rail through 10 MOhm. After that, no node of
    either copy lacks a DC path. This alone did not make the solve pass.
  - Each copy solved alone at ss_cold, and both copies together solved in the first Newton loop when every node
    had a guess at those solutions. Guesses for the OTA and bias nodes alone were enough, so the DC solution
    exists and the solve started in the wrong place. The guess for the PMOS-cascode gates (`gcp`, `gcn`) was
    0.6 V, but those gates sit at VBPC (0.28 V at ss_cold, 0.55 V at tt). At ss_cold the cascodes started nearly
    off, and both copies ran into the state with the outputs near VDD. The guess is now `{vdd-1.3}`, the same as
    that of VBPC. This solved three of the four points. The kicked point (summing nodes at 0.555 V) also needed
    guesses for the internal nodes of the NMOS-cascode boosters (`ba`, `bb`, `bm`, `bt`).

  Every point now solves at ss_cold and tt with true gmin stepping. The first Newton loop and dynamic gmin
  stepping still fail at both corners. The noise bench does not use the new stack fixture, and at tt and 125 C it
  still reads 17.69 uVrms (`build/holdop2/noise_tt125`). The runs `stability --corner ss_cold` and `stability
  --corner tt` (folders `build/holdop2/stab_sscold` and `build/holdop2/stab_tt`) read:

  | Corner | pm_diff_deg | pm_cm_deg | Lowest differential loop | Lowest common-mode loop |
  |---|---|---|---|---|
  | ss_cold | 75.17 | 78.03 | `nbst_diff_ph2_cm` | `nbst_cm_ph2_cm` |
  | tt | 72.50 | 78.79 | `nbst_diff_ph2_cm` | `nbst_cm_ph2_cm` |

  At tt the common-mode point of the previous deck (`build/holdop2/base_tt_cm`, run only to that point) matches
  all 12 margins and crossovers of that point to every printed digit, so the new fixture and guesses load no
  loop. ss_hot and ff_cold were not run again.
- After the tie devices went into `plate_select` (commit f7792ba), the held bench lost its operating point at
  ff_cold and ss_cold. A walk of the flattened held netlist at the tt solution, with each device weighted by its
  gm + gds, found 24 resistors of `held_stacks_ph1` and `held_stacks_ph2` tied to the rail opposite to the one a
  new tie device holds their node at: the lh nodes of copy 2 and the ma*pb, ma*nb, ma*pa and ma*na nodes of the
  decoders. Each carried 180 nA against a tie that is on. Every other inner node of `plate_select` is now driven
  in both phases, so the fixtures keep only the clock gate stack and, in phase 1, the latch input and decode
  pull-up nodes that end behind a pass device in weak inversion. After the change, no node of either copy lacks a
  path of at least 10 nS (the CMFB servo), and at tt no fixture carries more than 0.84 nA, the leakage of the off
  device beside a stack node.

  The first Newton loop still fails at every corner, and true gmin stepping solves the point. This does not come
  from `plate_select`. With the selector and then also the clock generator replaced by ideal logic sources,
  copy 2 alone at ss_cold still failed the first loop. The two copies share only ideal sources, but they share
  the stepping, so the deck fails when either copy fails. The held loops have 97 to 102 dB of DC gain (tt), and
  the first Newton loop converges only from guesses within a few tens of millivolts of the solution. At ss_cold
  the guesses for VBP and VBPC are 52 and 41 mV high, and the OTA's tail, booster and PMOS-cascode booster
  internals (`tail`, `q*`, `gbpd`, `gcpd`) have none. With the ss_cold solution of copy 2 as the guess for the
  OTA and bias nodes of both copies, the whole deck solves at ss_cold in the first Newton loop. The same guesses
  fitted as a straight line in temperature to the solutions at the four corners (residuals under 0.11 V) lose tt
  and ss_hot. Without guesses on `gbpd` and `gcpd`, which sit across 0 V break sources from the guessed `gbp`
  and `gcp`, they solve the common-mode point at tt, ss_hot and ss_cold in op-only decks, ss_cold in the first
  Newton loop (ff_cold was not run with this set). In op-only decks they still miss the p400 and kick points at
  ss_cold, where the outputs sit 0.4 V off the common mode. The full run at ss_cold with the fitted set including `gbpd` and `gcpd`
  (`build/holdop3_tf_ss_cold`, guesses set from `$temp` by `alterparam` and `reset`) passed every ac at the
  common-mode point and stopped at p400 with the outputs at 1.62 and 1.46 V. At that point its lowest margins
  are 75.17 deg (`nbst_diff_ph2_cm`) and 78.03 deg (`nbst_cm_ph2_cm`), the ss_cold figures of
  `build/holdop2/stab_sscold`, so those loops have not moved. The guesses in
  `benches/stability.sp` are unchanged.

  Before the walk, three other changes were tried in op-only decks of the common-mode point (`build/opx`), each
  with the old fixtures. Guesses of 0.9 V on the outputs and OTA outputs and 0.4 V on the summing nodes solved
  ss_cold and ss_hot but lost tt, and the full run at ss_cold with them (`build/stab1_ss_cold`) then lost the
  kick point. Guesses of 0.4 V on the 32 top plates as well lost ss_cold again. Inductors of 1 GH across the
  1 GOhm and 100 MOhm servos of `held_dc_paths`, which pin the summing nodes and VCMFB at DC and leave the loops
  alone above 1 Hz, did not make the first Newton loop pass at any corner. As diagnostics only, finer gmin
  stepping (`gminsteps=100`) failed everywhere and the KLU solver solved tt and ss_cold but not ff_cold. None of
  these went into the bench, so `stability` at ss_cold stays open after five attempts.
- Sixth attempt, taken: the two linear solvers of ngspice pivot differently, and their gmin and source stepping
  end in different places. Op-only decks of the held bench (2026-12-26, one per point, corner and solver) found
  that KLU solves the common-mode point at every corner (2,457 to 3,267 iterations, 5 to 13 s) and all four
  points at ss_cold and ff_cold, but loses the three points off the common mode at ss_hot and the kicked point
  at tt, where its transient fallback ran for over a minute (ss_hot) and over five minutes (tt). Sparse 1.3 solves every point at tt, ss_hot and ff_cold
  (the CI runs) and loses the common-mode point at ss_cold, where its transient fallback stops with the outputs
  at 1.55 V. `stability` now solves each point with Sparse and, when the operating point check fails, again
  with KLU, which then serves that point's ac runs; every ac is still checked against the checked point by its
  device voltages. `signoff sim stability --corner ss_cold` (12 minutes) took KLU at all four points, passed
  every check and read 75.17 deg differential (`nbst_diff_ph2_cm`) and 78.03 deg common mode (`nbst_cm_ph2_cm`),
  the figures of the common-mode point alone. A run with KLU at every point read 71.59 and 78.71 deg at ff_cold
  in 12.7 minutes, against 31 minutes with Sparse, the same figures to the printed digits. Both rows are met at
  every corner. The transient fallback of `op` is not a DC solution; the operating point check and the device
  check of every ac are what keep it out of the figures.

  `stability` with the reduced fixtures read:

  | Corner | pm_diff_deg | pm_cm_deg | Lowest differential loop | Lowest common-mode loop | Folder |
  |---|---|---|---|---|---|
  | tt | 72.50 | 78.79 | `nbst_diff_ph2_cm` | `nbst_cm_ph2_cm` | `build/holdop3_tt` |
  | ss_hot | 73.57 | 80.15 | `nbst_diff_ph2_cm` | `nbst_cm_ph2_cm` | `build/holdop3_ss_hot` |
  | ff_cold | 71.59 | 78.71 | `nbst_diff_ph2_cm` | `nbst_cm_ph2_cm` | `build/holdop3_ff_cold` |
  | ss_cold | no figure | no figure | | | `build/holdop3_ss_cold` |

  At ss_cold every stepping method failed, and the point ended with the outputs at 1.55 and 1.59 V. The tt
  figures match `build/holdop2/stab_tt` to the printed digits.
- `rusage totaltime` printed nothing in batch mode, so `tone` gave no seconds per cycle. The deck calls
  `rusage all`, whose total analysis time the post divides by the cycles.

- The bench buffers, kit inverter pairs between the bridges and the core, cost the whole-core runs about 15% at
  ff_cold. In a small deck of ten cycles, one pair with an unloaded output needs 7,733 Newton iterations at ff_cold
  against 2,110 at tt, and about 500 of them fall on each edge where the inner node rises fast and the output falls.
  A single inverter driven by the 1 ns bridge edge costs 39 on the same edge, and with 200 fF on its output the pair
  needs 2,730. The two sense buffers fed only the `adc_bridge` inputs, so their outputs were unloaded. The bridges
  now sense CLK and CLKD directly, with 20 fF on CLKD for the selector's clock pin, and each ELEM comes from one kit
  inverter (`bench_driver`, with 10 fF of wire) behind an inverting `dac_bridge`. ELEM and the outputs over four
  cycles match the old fixture at tt. `cost_probe` went from 58,696 to 48,443 iterations at ff_cold and from 11,165
  to 10,687 at tt. `settling` at ff_cold reads 87.8 ns with the new fixture. `device_stress` at ff_cold reads 2.351
  V against 2.304 V with the old one, both in the decode stacks of the plate-select logic (XMA*NNA2) but in
  different cycles. The floating stack nodes there keep their charge from earlier codes, so the worst kick moves
  with the timing of ELEM, and the hold-stage node lh2n reached -0.04 V in one run and -0.42 V in another on the
  same kind of event. With the new fixture `bit_probe` finds no bit errors in 53 cycles at tt and at ff_cold, and
  `tone` at tt reads 83.81 dB against 85.13 dB in the clean-clone run. No tone ran on the old fixture beside it, so
  whether the 1.3 dB comes from the fixture or from the spread between runs is not settled.

- `make budget_mismatch` ran on 2026-12-25 at commit df18840 (schematic array at tt, each unit capacitor
  drawn at 0.25% with seeds 1 to 5): element_error_pct reads 0.150, 0.345, 0.339, 0.250 and 0.300%, all inside the
  1% row. This is the sigma of the plan's budget, about six times the kit's own MIM mismatch that
  `test_mode_mismatch` carries.

## Whole circuit

- `tone` at tt read 74.2 dB with the cycle-mean measure, against 93.0 dB from the settled end-of-phase-1 samples
  of the same record. The third harmonic of the cycle means sat at -74 dBc. When Cd connected to the output at
  the start of phase 1 through a 6/0.15 um switch, the output dipped by 160 mV differential at full swing, the OTA
  input saw most of that step and the pair's gm fell, so the area of the recovery grew faster than the signal.
  Full tone runs at tt on copies of the tree (`signoff sim tone --corner tt`, with `xtrtol=7`) compared the fixes:

  | Change | SNDR | HD3 |
  |---|---|---|
  | none | 73.3 dB | -73.2 dBc |
  | phase-1 Cd switch 2/0.15 um | 73.9 dB | -73.9 dBc |
  | phase-1 Cd switch 1/0.15 um | 78.3 dB | -78.2 dBc |
  | OTA currents 1.3 times (tail 260 uA) | 77.7 dB | -77.6 dBc |
  | both of the last two | 84.6 dB | -84.2 dBc |
  | OTA 1.3 times and Cd switch 1/0.3 um | 90.1 dB | -88.5 dBc |
  | OTA 1.3 times and Cd switch 1/0.5 um | 97.8 dB | -91.7 dBc |

  The phase-1 Cd switches are now 1/0.3 um and the OTA runs 260 uA in its tail. The 1/0.5 um switch reads higher
  at tt but leaves less margin for Cd to settle within phase 1 at the slow corners, where its resistance is
  highest.
- `settling` at ss_hot read 165.7 ns against the 150 ns limit. After a full-scale code step the output first moves
  the wrong way by about twice the step, overshoots by 40% at 80 ns and then approaches with a tail of about 0.1%
  that decays over some 50 ns, which points at the gain-boost loops. Three attempts were run
  (`signoff sim settling --corner ss_hot` on copies of the tree): OTA currents 1.3 times gave 141.9 ns, the same
  with the 1/0.3 um Cd switch 169.6 ns (the tail touches -0.100%), and booster loads doubled to 8 uA gave
  129.1 ns but moved the OTA's worst drain-source margin at ss_cold from -46 mV to -90 mV (`ota_gain`). The
  booster change is not taken, and the row stays open.

- With the weak Cd switch and the trapezoidal rule, `tone` at ss_cold read 64.3 dB with HD3 at -64 dBc on both
  cycle means and settled samples, which matches the OTA's NMOS cascodes leaving saturation at full swing there
  (`ota_gain`, -46 mV at ss_cold). Under Gear integration the same circuit read 22.87 dB, with large errors in
  about 900 of the 2048 cycle means and the common mode intact. The two runs disagree by far more than the
  integration method should allow, so the cause at ss_cold is not settled. It is open, with the OTA headroom.
- The ss_cold failure was the bit latch. A probe of 120 tone cycles at ss_cold (`bit_probe`, which compares each
  latched bit late in phase 2 with ELEM at the end of phase 1) found 12 cycles whose latched bits differed from
  ELEM, always bits that followed ELEM as it changed early in phase 2, when the latch should hold. The latch took
  ELEM through a transmission gate, so the held node shared a device with a net that swings the full supply in
  about 1 ns while only a 0.42 um feedback gate held it. With the long-run tolerances the solver crossed that
  node into the other state in one step. A latch of two clocked inverters, in which ELEM drives only gates and the
  clock devices sit next to the held node, gave no mismatch in 114 cycles, and the tone at ss_cold went from
  22.87 dB to 85.61 dB (`signoff sim tone --corner ss_cold`, 1024-cycle record, whole band). The same run at tt
  reads 87.79 dB.
- On the merged core (reworked OTA, new clock generator and latch, extracted array) the clean-clone CI run of
  commit 7bfd902 read the tone at 85.13 dB at tt, 82.57 dB at ss_hot and 84.26 dB at ss_cold over the whole band,
  settling 87.7 to 134.2 ns and the filter corner 99.9 to 100.5 kHz. The tone ran at 2.2 to 2.5 s a cycle beside the
  rest of CI, against 1.6 s on the schematic array, and ff_cold ran past its time-out. Two benches of the held
  phases lost their operating point there: `stability` at ss_cold stopped with its common-mode point out of range
  (outputs 1.56 V, VCMFB -0.27 V, the false state that the OTA's guesses had cured on the schematic array), and
  `noise` at tt read 187 uVrms of OTA noise in its phase-2 copy against 13.5 uVrms at ss_hot. Both are covered
  under Benches and measurements.
- `startup` at tt and ss_hot gave no value in the signoff run of 2026-12-25, because ngspice's `d_cosim` printed
  two "time reversal in Icarus Shim VPI" errors in each run. The analog solver had stepped back after Icarus had
  advanced. The runs of the first cut, with a trtol of 1, printed none. This is open.
  In the clean-clone CI run of a608f65, `startup` at tt stopped on one such error at 5.415 us, during the supply
  ramp, and a 120-cycle copy on the schematic array (`build/startup120_tt`) stopped at 5.415 us too, so the extracted
  array is not the cause. ss_hot and ss_cold ran through and read a final differential output of 0.412 V, the
  extraction item of signoff/pending.
  Fixed in the bench: a static code needs no selector, so `startup` now makes the selector's pattern for code 6
  (pointer 0, 6, 4, 2, one element pair off in each of four cycles) with a ring of four XSPICE flip-flops on
  CLKD, through the same bridge and element drivers, and has no `d_cosim` instance. On the extracted array
  (`signoff sim startup --corner tt`, 2026-12-26) it ran through in 9.5 minutes with no ngspice error and read a
  final differential output of 0.4143 V and common mode of 0.907 V, so the row now stops only on the extraction
  item. At ff_cold the same run reached its 40-minute time-out beside three other runs, and again in the
  clean-clone CI run of aa7421c, where it began 47 minutes in. Without a time-out (`make startup_ff_cold`,
  2026-12-26, beside the last half hour of that CI run) it ran through in 37 minutes with no ngspice error and
  stopped at the final-value check with 0.4175 V differential and 0.910 V common mode. Against its own final
  values the same record settles in 15.31 us from the low rail and 14.33 us from the high rail (the post's
  `cycle_settle` run by hand on `build/startup_ff_cold`). CI's start-up time-out is now 30 minutes, so the
  ff_cold run ends without a figure there sooner.

- CI time. The clean-clone CI run of f253e54 (narrow logic fingers, `filter_step` under the long-run settings,
  nothing beside the clone, empty HOME) took 57 minutes (3416 s) on 8 cores, against 83 minutes for 3c15ece and
  94 for aa7421c, with 399 CPU-minutes over both configurations against about 520. The ff_cold runs now cost
  what the other corners do (tone 23.2, test mode 8.6, start-up 13.0 minutes). The run ends on `stability` at
  tt (34.4 minutes, begun 20 minutes in) and the planted fault's four short runs after it. Each held point of
  `stability` solves the operating point of two whole cores 13 times, because every `ac` solves it again, and
  each solve takes 2,800 to 4,700 Newton iterations through gmin stepping. Three ways to shorten it were tried
  on the op-only deck (tt, common-mode point): a `.nodeset` on every node at the solved values converges in 8
  iterations (2.4 s against 17.7 s), but ngspice has no command that sets node guesses between analyses, and
  the same guesses taken from tt fail at ff_cold, ss_hot and ss_cold (gmin stepping again, or the false state at
  ss_cold); guesses on the rail-level nodes alone or on the analog nodes alone gave no gain (2,441 iterations)
  or lost the point (9,689 iterations, outputs at 1.75 V); and `gminsteps=10`, which skips the dynamic gmin
  stepping, failed its own stepping and needed 4,128 iterations through source stepping. The CI time stays
  open (ci_time in signoff/pending).

- A clean-clone CI run of bdd7f6a (2026-12-26) lost the tone at ss_hot, ss_cold and ff_cold to its 45-minute
  time-out. Thirteen runs shared the eight cores then (CI's ten and three others), and the tt tone took 44
  minutes and 33 CPU-minutes, against 20 to 24 minutes in the run of f253e54. A 10-cycle `cost_probe` at tt
  reads 10,607 Newton iterations and 73 s on the current tree against 9,973 and 63 s on the tree of 0ff7eca
  with its own array, side by side, so the shielded array, the reference network and the booster change cost
  about 15% a cycle, and the rest was the load. The whole-core time-outs are now 75 minutes for the tone, 60 for
  start-up and 90 for stability.
- A clean-clone CI run of 93f594f (2026-12-27), which changed only documents, took 163 minutes on a slower
  machine of 8 cores. Every run took 1.3 to 1.7 times as long as in the run of ed02c41 (tone 63 to 71 minutes a
  corner, `settling` 15), and `stability` at ss_hot reached its 90-minute time-out, with ff_cold done at 87. The
  -0.4 V point of `stability` is the mirror image of the +0.4 V point, because the bench has no mismatch, and in
  that run it read the same margins and crossovers at every corner to within 0.0001 deg and 0.01 kHz. That point
  is no longer run, which takes a quarter of the bench's operating-point solves.
- The tone's in-band third harmonic comes from the start of phase 1. There the damping capacitor's plate A leaves
  VCM and joins the output through XSAP1 and XSAN1 within a few nanoseconds, so the output falls towards VCM by
  0.147 of its level (up to 107 mV) before the OTA answers. Through CI the isolated summing node takes the same
  kick, and the input pair steers up to 54% at tt and 68% at ff_cold. Its compression leaves a static cubic in the
  phase-1 part of the cycle mean, -7.3e-4 V/V^3 at tt and -1.0e-3 at ff_cold (`code_steps` probe, 184 cycles of
  the bench modulator's codes over one fast sine period, signoff sim runs steps_tt and steps_ff_cold of
  2026-12-26). In the tt tone record the phase-1 area carries a 37 uV third harmonic in phase with a
  compression, and the settled cycle ends carry none.
- The mean error at codes 0 and 8 has another source. In phase 2 the element charge arrives before the damping
  capacitor's, so the summing-node kick follows the code (38.7 mV a level at tt) more than the step, and the
  largest kicks reach 176 mV and compress in the input pair. Those cycles carry only 4 of the 22 uV of in-band
  error at tt. A phase-2 damping switch three times wider lowered the kick to 33.9 mV a level (run steps_cd18_tt).
- A 1/1 um phase-1 damping switch in place of the 1/0.3 um one lowered the phase-1 cubic to -1.5e-4 and lifted the
  tt tone from 85.3 to 87.4 dB (run tone_ph1_tt). It left the damping capacitor's sample incomplete, however: the
  fitted gain rose from 1.036 to 1.045, and settling at ss_hot rose from 134 to 251 ns (runs settling_ph1_ss_hot
  and settling_base_ss_hot), so the switch was not changed. A weak switch that opens first and a full switch that
  closes later in phase 1 should keep both the slow charge and a complete sample. It is not built yet.

## Drawn array

- The first lower-half units were placed unturned while their wiring was turned, so each N unit's top-plate stub
  landed on its bottom-plate strip and LVS found top_n merged with bot_n. The lower half is now placed turned 180
  degrees with its wiring.
- Magic's DRC found 279 capm.8 and via2.4 errors, because the via2 of the dummies' VSS ties sat under the MIM. The
  via2 now sits on the bottom-plate strip beside the capacitor.
- LVS refused the schematic while the drawn leaf still carried its ideal estimated wire capacitors. They are gone
  from dac_array, whose parasitics now come from extraction.
- Extraction finds about 11.6 fF between each unit's own top and bottom plates, 4.6% of a unit, equal in every
  unit to within 0.8 fF an element. The element charge in `array_charge` is 2.7% above the schematic's, which moves
  the full scale and not the match (element_match 0.075% to 0.089% over the four corners).
- That capacitance is not in the wiring. A lone kit MIM cell of 11.03 um, drawn by the kit's generator with no
  wire and extracted with the kit's Magic rules, gives 11.43 fF between its own terminals beside the device
  (Magic 8.3.629, build/prof, 2026-12-25). This is metal 4 over metal 3 across the MIM area (121.7 um2 at 57.6
  aF/um2 is 7.0 fF) plus the side terms. The kit's extraction style orders the MIM plane cap1 after metal 5, so
  the top plate does not shield metal 4 from metal 3, while the MIM model already holds the capacitance between
  the plates. The extracted array therefore reads about 3% above its true full scale (tone fits a gain of 1.031 to
  1.036), and `startup` on it settles at 0.412 to 0.414 V, outside the 0.4 V +/- 8 mV that the start-up check
  holds it to. The array is not trimmed to the double count. The row stays open as a tool item, with `startup` on
  the schematic array standing in.
- `array_switches` read its switch on-resistance from the array's own devices, which extraction renumbers. It now
  reads kit switches of the array's sizes at the same node voltages, beside the extracted array.
