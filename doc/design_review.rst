Design review
=============

The plan of lightstepdac was reviewed before design work against the requirements alone. Each finding is a
concrete case worked through the plan by hand, without simulation, and is kept here with its failing case, its
severity, the fix (or the reason for none), the bench or test that covers it and its status. A second reading of
the plan added R2-1 to R2-4, a review of the first whole circuit in transistors added R3-1 to R3-11, a review of the corners and the drawn array added R4-1 to R4-10, and a reading of the port table added PT-1. Figures
in the status column name their bench and corner, and whether the array was schematic or extracted. The runs are
listed in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 25 17 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - Switches at nodes near 0.9 V (top plates, summing nodes, damping capacitor) are in weak inversion at
       ss_cold (1.62 V, -40 C), so charge transfer is incomplete within 150 ns
     - Serious
     - PMOS-input OTA with the input common mode at VCMI = 0.4 V, so top-plate and summing-node switches are NMOS
       with over 1 V of drive; bottom plates swap between VREFP and VREFN; switches at OUTP, OUTN and VCM are
       bootstrapped NMOS
     - ``array_switches`` and ``switch_ron`` block benches (on-resistance at the node voltage, ss_cold);
       ``settling`` and ``filter_step`` rows at ss_cold
     - Met in the switch benches: bootstrapped switch 156 to 188 Ohm and summing-node transfer 2.1 ns at
       ss_cold. ``settling`` met at ss_cold (100.6 ns); ``filter_step`` met at ss_cold (100.2 kHz).
   * - DR-2
     - 1024 samples with a rectangular or Hann window read 70 to 92 dB on an ideal chain whose true SNDR is
       97 dB, because shaped noise above 20 kHz leaks into the band
     - Serious
     - 2048 samples after 64 start-up cycles, tone at bin 4, four-term Blackman-Harris window, mean removed, tone
       bins 1 to 7, noise bins 8 to 13
     - ``tests/test_measure.py`` (known in-band SNDR under large shaped noise)
     - Closed. The tests pass (pytest).
   * - DR-3
     - A floor of 70 dB at +/-0.3 V allowed HD3 of -78 dBc
     - Serious
     - The change of 1/A out to +/-0.32 V per side is bounded at 5e-5, with 80 dB at the common mode
     - ``ota_gain`` block bench (``inv_gain_change``) at every corner
     - Met: inv_gain_change 1.5e-6 at tt, 5.2e-6 at ss_hot, 1.3e-6 at ss_cold and 7.8e-7 at ff_cold, with
       100.7 to 107.1 dB at the common mode (ota_gain, signoff sim runs of 2026-12-26 on the 16/1 um booster input).
   * - DR-4
     - Output stack sized at ss_cold leaves saturation at ss_hot peaks of 1.2 V
     - Serious
     - Output stack sized at ss_hot, input pair and tail at ss_cold
     - ``ota_gain`` (``vds_margin_min_mv`` at 1.3 V and 0.5 V), ``function`` at ss_hot
     - Met at ss_hot: vds_margin_min_mv 12.2, on the PMOS cascodes at 1.306 V (ota_gain, signoff sim of
       2026-12-26); R4-10 keeps that margin open.
   * - DR-5
     - Phase 1 closes the loop with CI alone (feedback factor 0.98), so its margin is about 15 degrees lower
     - Serious
     - The stability bench holds the switches in each phase and reports the lower margin
     - ``stability`` (both phases, both loops)
     - Met: the lower phase's margin is 90.1 to 92.9 deg (differential) and 90.5 to 91.1 deg (common mode)
       over the four corners.
   * - DR-6
     - A 100-cycle start-up record cannot measure a 30 us limit against settled final values
     - Serious
     - 200 cycles, time from the start of the ramp, final values over the last 10 us, a measure that finds no
       crossing fails
     - ``startup`` (outputs starting at each rail)
     - Met at ss_cold (22.1 us) and ff_cold (14.0 us). The tt and ss_hot runs gave no value, because
       d_cosim printed time-reversal errors. Listed in signoff/pending.
   * - DR-7
     - The CPU time of CI was undercounted by 40 to 60%
     - Serious
     - Budget counted per row, corner and seed; the cost of a cycle is measured on the working circuit
     - Seconds per cycle printed by ``tone`` (``seconds_per_cycle``) and the CI time, both in the README
     - Measured: 1.43 to 1.51 CPU seconds a cycle at tt, ss_hot and ss_cold with eight runs side by side,
       against the 0.4 s planned. ff_cold costs four to five times as much, and its tone run ends at its
       time-out. The whole run took 83.5 minutes (README). Listed in signoff/pending (ci_time).
   * - DR-8
     - pfet_01v8 input pair at VCMI = 0.4 V leaves the tail 0.13 to 0.18 V at ss_cold
     - Serious
     - pfet_01v8_lvt pair with its well tied to the common source
     - ``ota_gain`` (``vds_margin_min_mv`` at ss_cold)
     - Met: vds_margin_min_mv 52.8 at ss_cold, on the folding-node reference's top source; the NMOS cascodes keep
       at least 69 mV at every corner (ota_gain, signoff sim runs of 2026-12-26).
   * - DR-9
     - A bottom plate that swaps before its top-plate switch closes kicks the floating top plate below ground
     - Serious
     - Reference switches run on delayed phases that close at least 1 ns after the top-plate switches at ff_cold
     - ``clock_phases`` (``early_lead_ns``, ``delayed_lag_ns``) and ``array_switches`` (``top_plate_min_v``)
     - Met: lowest top plate 0.18 V at ff_cold and 0.23 V at ss_hot (array_switches); early lead and
       delayed lag 1.16 ns at ff_cold (clock_phases).
   * - DR-10
     - A bit latch that opens as PH2 falls passes the next bit while the phase-2 reference switches turn off
     - Serious
     - The latch is transparent only while PH1 is high
     - ``array_switches`` (``latch_to_switch_ns``)
     - Met: latch_to_switch_ns 1.19 at ff_cold and 2.51 at ss_hot (array_switches).
   * - DR-11
     - 300 uA cannot give 100 uA of slew a side in a folded cascode
     - Minor
     - OTA budget 400 uA
     - ``power``
     - Met: power at tt 1.165 mW (clean-clone CI run of ed02c41), OTA 595 uA (ota_gain, signoff sim of 2026-12-26).
   * - DR-12
     - The selector's power was missing from the power bench
     - Minor
     - The selector runs as RTL in d_cosim, so ``power`` reports the analog core alone until the gate-level
       netlist exists
     - ``power`` (stated in the README)
     - Open until the selector's gate-level netlist exists; the README states the exclusion.
   * - DR-13
     - The SNDR budget terms did not add up to the stated total
     - Minor
     - Budget recomputed with the revised noise, 87 dB
     - None; budget arithmetic
     - Closed.
   * - DR-14
     - Fixed clock windows narrower than the corner spread
     - Minor
     - Non-overlap and leads are minima at ff_cold, PH2 width a minimum at every corner
     - ``clock_phases``
     - Met: non-overlap at least 2.2 ns, leads and lags at least 1.16 ns, PH2 at least 156.3 ns
       (clock_phases, four corners).
   * - DR-15
     - References present before the supply forward-bias PMOS switch wells
     - Minor
     - The startup bench ramps references and bias with VDD
     - ``startup``
     - Met at ss_cold and ff_cold (startup, references and bias ramped with VDD); tt and ss_hot gave no value.
   * - DR-16
     - The unit MIM sigma was taken as 0.03% instead of about 0.25%
     - Minor
     - Budget corrected; about five sigma of margin remains on the test-mode row
     - ``test_mode_mismatch``
     - Met: 0.045% to 0.064% over five seeds at tt (test_mode_mismatch).
   * - DR-17
     - The CMFB's switches at the outputs and VCM sit at mid-rail, where a transmission gate does not conduct at
       ss_cold
     - Minor
     - Bootstrapped NMOS switches as for the damping capacitor
     - ``switch_ron``, ``stability`` (common-mode loop)
     - Met: 156 to 188 Ohm at ss_cold (switch_ron); common-mode margin at least 90.3 deg (stability).
   * - DR-18
     - A full-scale step lifts one summing node to about 0.71 V before the OTA answers
     - Minor
     - Summing-node switches are sized at 0.71 V
     - ``array_switches`` (``ron_sum_ohm`` at 0.71 V)
     - Met: ron_sum_ohm 5.6 kOhm at 0.71 V and ss_cold, transfer time constant 2.1 ns (array_switches).
   * - R2-1
     - SNDR from one settled sample a cycle hides the cubic error of the OTA's recovery at the start of phase 1,
       which the continuous output carries
     - Serious
     - ``tone`` takes the time average of OUTP - OUTN over each whole clock cycle
     - ``tone`` (``analysis/post.py``), ``tests/test_measure.py`` (cycle means)
     - Reproduced, then fixed at tt: the first cut read 74.2 dB on cycle means (HD3 -74 dBc) against 93.0 dB
       on settled samples. A weak phase-1 Cd switch and 1.3 times the OTA currents give 89.96 dB at tt and
       91.33 dB at ss_hot. ss_cold and ff_cold stay open (signoff/pending). The model part is not built yet.
   * - R2-2
     - A core that latches up with its outputs near ground passes a start-up measure taken against its own final
       values
     - Serious
     - ``startup`` fails unless the final common mode is within 50 mV of VCM and the final differential output is
       within 1% of full scale of the value for the applied code (code 6, +0.4 V)
     - ``startup``
     - Fixed; startup passes these checks at ss_cold and ff_cold (tt and ss_hot gave no value).
   * - R2-3
     - CODE had no timing against CLK, so the selector could capture a torn code
     - Serious
     - Phase 2 starts from the falling edge of CLK and CODE changes after the rising edge of CLK; the bench
       modulator launches codes on CLK and the selector captures them on CLKD early in phase 2, about half a period
       later
     - All whole-core benches; the selector flow's constraints are not built yet
     - Fixed in the benches. The selector flow's constraints are listed in signoff/pending (selector_flow).
   * - R2-4
     - Test-mode readings kept 9 to 11% of the previous element and averaged a window that was not a whole
       number of cycles
     - Serious
     - Each selection is held 24 cycles (48 for the first, which starts from zero output) and read as the mean of
       exactly its last 8 whole cycles, changed at the same clock phase; 16 cycles leave under 4% of the previous
       element's small difference
     - ``test_mode`` (``analysis/post.py``)
     - Fixed: element error 0.036% to 0.042% over the four corners (test_mode).
   * - R3-1
     - The OTA's folding node sits at the weak-inversion booster's gate-source voltage (0.45 V at ss_cold), so the NMOS cascodes leave saturation below about 0.55 V at the output
     - Serious
     - An OTA whose every device keeps vds at or above vdsat over 0.5 to 1.3 V on each output at every corner, with the DR-3 gain kept
     - ``ota_gain`` (least vds - vdsat of every device over the range, every corner); ``function`` at ss_cold
     - Fixed in the OTA: each cascode has its own folded-input booster and the folding node sits at a resistor reference (0.22 to 0.30 V). ``ota_gain`` reads a least vds - vdsat of 12.2 mV (ss_hot, PMOS cascodes at 1.306 V) to 62.5 mV over the four corners, 100.7 to 107.1 dB of gain and a 1/A change of at most 5.2e-6 (signoff sim runs of 2026-12-26). ``function`` at ss_cold: 81.77 +/- 0.76 dB (clean-clone CI run of ed02c41).
   * - R3-2
     - The booster loops are unchecked and the settling tail at ss_hot (169.6 ns, 40% overshoot) comes from them
     - Serious
     - Booster loops designed for their place and their margins shown; the stability bench adds each booster loop and the main loops at +0.4 V a side (-0.4 V, its mirror image, read the same), lowest margin as the row's figure
     - ``stability`` at every corner; ``settling`` at ss_hot
     - Fixed for the NMOS boosters (71.6 to 73.6 degrees differential and 78.7 to 80.2 common mode at tt, ss_hot and ff_cold, the lowest of every loop and point in ``stability``). At ss_cold the held operating point, lost by the Sparse solver, is now solved by KLU where Sparse fails, and reads 75.2 and 78.0 degrees (``signoff sim stability --corner ss_cold``, extracted array, 2026-12-26). ``settling`` at ss_hot reads 134.1 ns (extracted array, clean-clone CI run of a608f65). The PMOS boosters cross below the main loop and stay listed (pmos_boosters).
   * - R3-3
     - Whole-core figures moved with solver settings by more than the 80 dB row allows (tt 86.7 against 90.1 dB with the step limit, ss_cold 22.9 dB under Gear against 64.3 dB under the trapezoidal rule), and startup printed time reversals of ``d_cosim``
     - Serious
     - A reference run (default tolerances, 1 ns step limit, both methods) of a 300-cycle tone at tt and ss_cold; the long-run settings stand if the in-band cycle-mean difference stays under 13 uV rms and the methods agree; no run prints an ngspice error
     - ``make convergence`` (scripts/convergence.py), result in doc/design_notes.md
     - Open: at tt the long-run settings stay within 10 uV in band of the references, and the two references agree within 3 uV; at ss_cold the references agree within 1.4 uV but the long-run settings differ by 52 uV, and under the trapezoidal rule print time reversals (long_run_settings in signoff/pending). ``startup`` no longer uses ``d_cosim``: a static code needs no selector, so a ring of XSPICE flip-flops makes the selector's pattern, and the run at tt that stopped on a time reversal now runs through without an ngspice error. On netlists that differ only in logic finger counts the long-run settings read the tone at ss_hot between 80.8 and 95.5 dB, and reltol 1e-3 or trtol 1 read 90.7 to 93.5 dB on the same netlists. Under the long-run settings the held bits of the plate-select latches can also jump in one time step with no input moving (once in test mode at tt with mismatch seed 2 in the CI run of f253e54, 0.914%; once in a tone at ff_cold with reltol 1e-3), open as latch_jumps in signoff/pending.
   * - R3-4
     - The SNDR measure counted 6 of the 13 in-band bins, so unshaped in-band error read 1.3 to 8.1 dB high
     - Serious
     - ``tone`` fits the ideal response to its own codes and counts the whole band: harmonics as fitted lines, the rest from a periodogram scaled to the exact band, plus the quantisation noise of a long ideal run
     - ``tests/test_measure.py``: flat in-band error of known power read within 0.5 dB; the earlier tests kept
     - Fixed: the flat-error test reads within 0.1 dB (pytest). tt reads 87.79 dB over the whole band against 89.96 dB with the old measure.
   * - R3-5
     - Cold whole-core runs cost four to five times as much as tt because switching long-channel devices of the clock generator drive small nodes beyond the rails
     - Serious
     - Minimum-length switching devices everywhere, long devices only as static resistors
     - ``cost_probe`` (10 cycles, Newton iterations) at ff_cold against tt; ``tone`` and ``startup`` at ff_cold inside CI; ``clock_phases`` at every corner
     - Fixed: the clock generator uses minimum-length switching devices with res_high_po and MIM delays and meets its budget at every corner (``clock_phases``). The rest of the ff_cold cost was the kit's NMOS bins for fingers of 0.84 um and wider at L = 0.15 um (an inverter alone: 4,194 Newton iterations at ff and -40 C against 2,088 at 27 C); every such NMOS outside the drawn array is now drawn in fingers of at most 0.74 um, which took a 10-cycle ``cost_probe`` at ff_cold from 48,443 to 11,873 iterations (trial tree, 2026-12-26). In the clean-clone CI run of f253e54 the tone at ff_cold ran through in 23.2 minutes and read 80.50 dB, and start-up at ff_cold ran through in 13.0 minutes.
   * - R3-6
     - The bootstrapped switch's inner node K follows the boosted gate to 3.3 V at ff_cold, so XMD sees 3.3 V
     - Serious
     - Every device of the switch stays within the supply at every corner
     - ``device_stress`` (largest gate-source, gate-drain or drain-source voltage of any MOS in the core), a row of the project's configuration held to 1.98 V
     - K is held at VDD by XMH while the gate is boosted. The inner stack nodes of the bit latches and decode are tied to driven nodes, and K and P of the bootstrapped switch are held harder. ``device_stress`` (signoff sim runs of 2026-12-25, core devices only) reads 1.87 V at tt, 1.67 V at ss_hot, 1.70 V at ss_cold and 2.10 V at ff_cold, where the limit equals the supply and inverter outputs overshoot their rails by 20 to 70 mV on fast edges; open at ff_cold (signoff/pending).
   * - R3-7
     - CI took 83.5 minutes with ff_cold cut off by its time-out
     - Serious
     - A short tone record read against the ideal response to its codes (R3-4), and the clock generator of R3-5
     - ``tests/test_measure.py``: 1024-cycle and 512-cycle records within 1 dB of a 16,448-cycle record with the same distortion, noise and mismatch; CI time and CPU minutes of every bench in the README
     - The tone bench runs 577 cycles (512 read after 64) instead of 2113, and the short-record tests pass within 0.45 dB for both lengths (pytest). The clean-clone CI run of f253e54 took 57 minutes on 8 cores (83 for 3c15ece, 94 for aa7421c), still over the 45-minute limit; it ends on ``stability`` at tt (34.4 minutes), whose 52 operating points are each solved again by every ``ac`` (ci_time in signoff/pending; minutes of every bench in the README).
   * - R3-8
     - The CMFB block bench loaded VCMFB with 100 fF against about 8 pF of sink gates, so its gain and settling read eight times optimistic
     - Minor
     - Each block bench loaded by its next stage; the common-mode excursion at ss_cold printed
     - ``cmfb_response``, ``clock_phases``
     - Fixed: ``cmfb_response`` carries the OTA's two kit sink devices (gain 0.737, 38 cycles to settle, VCMFB ripple 1.50 mV at ss_cold) and ``clock_phases`` the real gate loads of every phase net.
   * - R3-9
     - The kit's MIM mismatch is one sixth of the 0.25% budget, so the five-seed test_mode figures show the kit's matching
     - Minor
     - State the sigma each figure carries, and run test_mode with per-unit offsets at the budgeted 0.25%
     - ``make budget_mismatch`` (scripts/budget_mismatch.py, five fixed seeds), result in doc/design_notes.md
     - The kit's MIM mismatch (about 0.042% a unit) is what ``test_mode_mismatch`` carries. ``make budget_mismatch`` draws the units at 0.25% with five fixed seeds and reads 0.150% to 0.345% (schematic array, tt, run of 2026-12-25), inside the 1% row.
   * - R3-10
     - The stability and noise benches used a hand copy of dac_core
     - Minor
     - One top-level netlist that every bench uses
     - ``stability``, ``noise``
     - Fixed: ``stability`` and ``noise`` instantiate circuits/dac_core.spice and inject at its 0 V sources; dac_core_probed is gone.
   * - R3-11
     - At ss_cold the tone's error followed element switching, not output swing (22.9 dB under Gear)
     - Serious
     - The bit latch became two clocked inverters, so ELEM drives only gates and its edges in phase 2 cannot reach the held node; the transmission-gate latch had let bits follow ELEM during phase 2
     - ``bit_probe`` (latched bits against ELEM every cycle, a row of the project's configuration at every corner); ``element_charge`` (each element's settled plate charge and the latch-to-switch time with ELEM from the selector through the core's own path, every corner); ``function`` at ss_cold; ``make convergence`` (both methods at ss_cold)
     - Fixed: bit_probe found 12 wrong cycles in 114 at ss_cold before and none after; tone at ss_cold 85.61 dB (was 22.87 dB). ``element_charge`` (31 cycles after 8, extracted array, signoff sim runs of 2026-12-25) reads a largest charge error of 0.059% of a unit's swing at tt, 0.086% at ss_hot, 0.028% at ss_cold and 0.021% at ff_cold, the same in every element and no larger in the cycles where an element toggles, and at least 1.1 ns (ff_cold) to 2.3 ns between a latched bit's change and the nearest reference-switch edge.
   * - R4-1
     - The noise estimate left out the OTA's wideband noise that the switches take with them when they open; counted in, the row read about 31 uVrms at 125 C against 25
     - Serious
     - ``noise`` integrates the summing nodes (phase 2) and the plates of Cd (phase 1) to 1 GHz with each device's share, counts every core device but the switches (whose own noise is the kT/C term), and scales the held low-frequency part by the switched gain; the NMOS-cascode boosters' input pair went from 1/1 um to 16/1 um with 0.28 pF on each booster output, because their sinks set three quarters of the sampled noise
     - ``noise`` at every corner (125 C); ``make noise_check`` (seeded whole-core transient against the estimate, tt); ``stability``, ``settling``, ``power`` after the change
     - Fixed: the full estimate read 31.97 uVrms at tt before the change (signoff sim, 2026-12-26) and 20.7, 19.3, 19.3 and 23.4 uVrms at tt, ss_hot, ss_cold and ff_cold at 125 C after it (clean-clone CI run of ed02c41). The seeded transient reads 146.9 +/- 8.7 uV a cycle against 149.0 uV predicted (``make noise_check`` at tt, doc/design_notes.md).
   * - R4-2
     - A third harmonic carried by codes 0 and 8 sets the function figure, worst at ff_cold (80.50 dB), and the solver moved whole-core figures by 1 to 2 dB
     - Serious
     - Trace the extreme-code error to its block and remove it; settle the solver once at every corner against a reference run with the tone's bin left out
     - ``tone`` prints the mean error of the cycles at each code; ``make convergence`` at every corner; ``function`` at ff_cold
     - Open: the per-code error is printed (codes 0 and 8 carry 36 to 173 uV a cycle over the corners, codes 1 to 7 within 46 uV), and ``function`` reads 79.46 +/- 0.35 dB at ff_cold (clean-clone CI run of ed02c41). The third harmonic is traced to the phase-1 connection of Cd, whose kick compresses in the input pair (``code_steps`` probe, doc/design_notes.md), and is not removed yet; ``make convergence`` was not run on the current circuit (function, long_run_settings and latch_jumps in signoff/pending).
   * - R4-3
     - The tone measure read broadband in-band error 2.64 dB low at 512 cycles, and single readings spread over 13 dB
     - Serious
     - The error density is taken from the residual up to 60 kHz and corrected for what the fit removed; harmonics stay fitted lines; the one-sigma spread of a single reading is printed (``sndr_spread_db``)
     - ``tests/test_measure.py`` (white error over the whole Nyquist band, 40 fixed seeds, 512 cycles after 64: mean within 0.5 dB; printed spread against the seed spread)
     - Fixed: the tests pass (pytest); over 400 seeds the mean reads +0.01 dB. The README gives each tone figure with its spread.
   * - R4-4
     - ``bit_probe`` passed a record at 0 V and one of 8 cycles; ``device_stress`` read a NaN as 0 V, accepted a truncated record and dropped an unknown subcircuit
     - Serious
     - Every post step fails on a missing, empty, short or truncated record and on a NaN; the stress post counts the core's MOS against the schematics (674); ``bit_probe`` fails unless it checked the whole record and every ELEM and latched bit toggled
     - ``tests/test_post.py``, ``tests/test_core_probe.py``, ``tests/test_startup_post.py``, ``tests/test_noise_estimate.py`` (missing, empty, short, NaN, known answer for each post step)
     - Fixed: the tests pass (pytest).
   * - R4-5
     - The start-up post held the gain to 8 mV, so the extracted array (3% high full scale) failed it, and the high-rail core never started from the high rail
     - Serious
     - The guard refuses a wrong state (common mode within 50 mV of 0.9 V, differential within 10% of 0.1 N) and the row is read against the run's own final values; the high-rail core has its own steady supply and a clamp holding its outputs at VDD until 4 us, and is timed from the release
     - ``startup`` at every corner on the extracted array
     - Fixed: 14.66, 14.33, 15.96 and 14.98 us at tt, ss_hot, ss_cold and ff_cold, the later of the two cores (clean-clone CI run of ed02c41); the final differential output reads 0.412 to 0.417 V on the extracted array, whose full scale the extraction's MIM double count lifts by 3 to 4%.
   * - R4-6
     - The references had 50 Ohm and no capacitor, and a real source leaves millivolts of history-dependent error at the end of phase 1
     - Serious
     - Every bench feeds VREFP, VREFN, VCM and VCMI through 200 Ohm onto 100 pF (1 Ohm series); the port table states the charge per cycle, the largest source impedance and the decoupling
     - ``tone``, ``settling`` and every other whole-core bench with that network; ``startup`` prints the phase-1 reference error
     - Fixed: reference error 5.1 to 11.7 uV before PH1E falls (startup at every corner, clean-clone CI run of ed02c41) against the 90 uV that 80 dB allows; the port table states the network.
   * - R4-7
     - The array's straps and buses gave the elements 0.815 fF of weight spread, and nothing grounded shielded the top-plate straps
     - Minor
     - Grounded metal 3 and metal 4 lines in every strap channel and between unit rows, a grounded metal 5 plate, summing buses stopped at their risers with SUMP's the image of SUMN's, mirrored lower switches
     - ``array_weights`` after every ``array_test_mode`` run (``dac_array.toml``); ``element_match``
     - Fixed: the weights span 0.021 fF (0.008% of a unit); element_match 0.036% to 0.042% over the four corners, SIGNOFF PASS (clean-clone CI run of ed02c41).
   * - R4-8
     - CI took 52 minutes and 399 CPU-minutes on 8 cores, with no room for the model, the nine-level runs, the flow and two more faults
     - Minor
     - A CPU budget per bench in the README; cut ``stability`` and the test-mode holds first
     - The README's table of CPU-minutes per bench and the CI time
     - Open: the clean-clone CI run of ed02c41 took 99 minutes on 8 cores, its runs adding up to 732 minutes of wall time (README). Dropping the boosters' common-mode runs from ``stability`` was tried and not kept, because those runs hold its lowest common-mode margin (ci_time in signoff/pending).
   * - R4-9
     - Statuses of the review table were stale
     - Minor
     - Every status names its latest run and figure
     - Reading the table against the README
     - Open for DR-1 to R3-11, whose statuses still name the runs of the circuit before the noise change; R4-1 to R4-10 name the runs of 2026-12-26.
   * - R4-10
     - The PMOS cascodes keep 6.7 to 12 mV of headroom at 1.306 V on the output at ss_hot
     - Minor
     - Restore the headroom (top source and cascode vdsat, or the 1.3 V peak), then run settling at ss_hot again
     - ``ota_gain`` at ss_hot; ``settling`` at ss_hot
     - Open: 12.2 mV at ss_hot (ota_gain, signoff sim, 2026-12-26). A denser top-node replica gave 36.8 mV but lost held operating points of ``ota_gain`` at ss_cold and was not kept (pmos_cascode_headroom in signoff/pending). Settling at ss_hot reads 138.5 ns on the current circuit.
   * - PT-1
     - The table allowed any capacitor above 100 pF; 1 nF behind 250 Ohm leaves about 1 mV
     - Serious
     - The table states 100 pF behind at most 250 Ohm
     - The README's calculation under Operation
     - Fixed; no bench runs 250 Ohm.
