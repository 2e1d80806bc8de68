Design review
=============

The plan was reviewed against the specification before design work began. Each
finding below was worked as a concrete failing case. The table keeps the case,
its severity, the fix that went into the plan and the test or run that covers
it. Where that test does not exist yet, the table says so, and the item stands
in the pending list of the sign-off configuration.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_hot and ss_cold with the DAC updating 1 ns after the CLK54 edge
       that starts P1, path B's top plates open about 1 ns after that edge, so
       path B samples part of the next step. The image falls to 38 to 44 dB.
     - serious
     - The logic drives DACCLK and the DAC updates 3 to 5 ns after it. The
       divider flop, phase gates and drivers run at transistor level in the
       corner runs. The flow holds CLK54 to path B's top-plate gates under
       2 ns at slow with a 5% derate.
     - multitone image_rejection at ss_hot and ss_cold, the flow's max delay
       from CLK54 to SE_B in logic_setup, and the DAC-delay crossing with the
       update 3 and 5 ns after DACCLK at ss_cold and ss_hot (the note
       Crossings). The crossing does not sweep down to 1 ns.
   * - 2
     - At ss_cold a 2 kohm multiplexer into 1 pF adds a 2 ns pole outside the
       loop. Its resistance changes with the output level, so the residue is
       distortion of -54 to -58 dB.
     - serious
     - The multiplexer is sized for 500 ohm at 0.55 V on ss_cold (130/260 um
       transmission gates), its junctions load the OTA, and settling is
       budgeted on the two-pole network.
     - thd at ss_cold, the function and passband rows, and the settling
       figure of multitone.
   * - 3
     - At 1.08 V and -40 C the outputs swing over 0.35 to 0.75 V each, so the
       cascodes leave saturation at the peaks and THD falls to -42 to -55 dB.
     - serious
     - The OTA's output branch is designed for 0.30 to 0.80 V per side at
       ss_cold with 50 dB of gain left.
     - thd at ss_cold, and the gain against output level printed by ota_loop.
   * - 4
     - RST_N released inside the flop's recovery window swaps P1 and P2, so
       path B samples x[m+1] while path A samples x[m]. The image rejection is
       then 5.4 dB until the next reset.
     - serious
     - Two-flop reset synchroniser on CLK54, P1 on the fourth rising edge after
       the synchronised release, DACCLK as the DAC's update clock.
     - The logic bench sweeps the release across one CLK54 period, and the
       flow times RST_N's recovery and removal at both synchroniser flops
       (logic_setup and logic_hold). The planted one-flop synchroniser is
       caught by the logic bench.
   * - 5
     - With 270 analog and 750 logic devices at transistor level a corner run
       takes 12 to 19 CPU-minutes and CI overruns its 30 minutes.
     - serious
     - Cost measured on a 0.3 us slice first, counters and test decode in
       d_cosim, 0.25 us of start-up from an operating point, tap runs of
       0.5 us, faults aimed at short benches.
     - The CPU time printed by every bench, and the note Simulation cost.
   * - 6
     - h sums to 2, so a passband reference of freqz(h) reads every figure
       6.02 dB low.
     - minor
     - The design response is H(f)/2.
     - The known-answer tests of the spectrum measurement, which catch a
       factor of 2.
   * - 7
     - At 125 C the OTA noise frozen on CF at the end of reset adds about
       100 uV in band. A model without it reads a third low.
     - minor
     - The model adds a .noise run of the reset configuration, and gm times
       the output-short resistance stays at 6 or less.
     - The noise row, from the model bench's .noise run of the reset
       configuration. That part is the largest at ss_cold (201 uV of 231 uV).
   * - 8
     - Test mode with a one-unit tap or no tap raises the feedback factor from
       0.39 to about 0.7, and 60 degrees of margin becomes about 40.
     - minor
     - ota_loop runs the normal, one-unit-tap and no-tap configurations and
       reports the worst.
     - ota_stability row.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Reset ties the summing nodes to VCMI, so OTA offset is not cancelled.
       An offset of +1 mV in path A and -1 mV in path B leaves about
       +5.5 and -5.5 mV on alternate output samples, a 27 MHz tone at -37 dB
       from full scale, inside the image band. The mismatch row reads only
       bin 54.
     - serious
     - The multitone bench prints the 27 MHz tone (output bin 64) against
       the 0.4 V full scale, and the project's own row offset_tone_mismatch
       holds it to -40 dB in each of the eight mismatch samples. No
       auto-zero was added. The offset budget rests on that row.
     - offset_tone_mismatch row. In the full sign-off run on the schematic
       the worst of the eight samples read -41.7 dB.
   * - 10
     - The common-mode loop also runs during reset, where the load is about
       1.2 pF instead of 1.75 pF and the multiplexer's phase lead is gone, so
       a 45 degree margin in transfer becomes about 35 in reset.
     - serious
     - ota_loop also runs the reset configuration (summing nodes at VCMI,
       outputs shorted, multiplexer open) and reports the worst common-mode
       margin of both states.
     - cmfb_stability row. At tt the reset configuration is the worst
       common-mode case in the ota_loop run on the schematic (82.7 degrees
       against 90.2 in transfer).
   * - 11
     - No bench powers up the common-mode references. With a 0.5 us time
       constant on VCMO the outputs are still 74 mV low at 1 us. A bench with
       ideal references, or one that measures against VCMO, passes.
     - serious
     - The startup bench powers the whole circuit, bias and cmref included,
       ramps the DAC common mode with the supply and measures the output
       common mode against 0.55 V. VCMO has a 150 ns time constant.
     - startup row.

Review of the first circuit
---------------------------

The first whole circuit was reviewed as built, with runs at ss_cold, and the
findings below were fixed in the plan and in the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss_cold a path in reset keeps 5.7% of its last output at the end
       of its 16.7 ns reset. The OTA stays active with its outputs shorted
       and multiplies CF about six times as the 2 um summing-node switches
       see it, so the reset time constant is about 6.5 ns. This memory is
       the cause of the passband, function and THD misses at ss_cold.
     - serious
     - Summing-node switches of 16 um. A second cause showed after this one:
       path B reset while CK2 tied its refresh capacitors to its outputs
       through 35 kohm switches. Path B now takes the CMFB clocks crossed.
     - multitone prints reset_residue_pct, held to 0.02% by a row of the
       project's own at every corner, and the passband, function and thd
       rows at ss_cold.
   * - C2
     - The CMFB node has no DC path, so the operating point starts the
       outputs at 1.0 V. The refresh capacitors of both CMFBs pull VCMO,
       which had a 100 kohm source, 87 mV high. At ff_cold switch charge
       leaves the outputs 48 mV high at 1 us.
     - serious
     - VCMO and VCMI are driven by unity-gain buffers of their resistive
       senses. While the paths are held in reset the CMFB is held too: cmc
       at VBCM and the outputs at VCMO, and the benches drop their .ic.
     - startup at every corner, cmref_loop (each buffer's phase margin,
       held to 60 degrees by rows of the project's own), and
       record_cm_drift_mv in multitone, held to 5 mV.
   * - C3
     - The logic phase bench set its own vddd to 1.2 V, which overrides the
       corner's, so its figures at ss_cold and ff_cold were 1.2 V figures.
     - serious
     - No bench defines vdd or vddd. The gap and the CLK54 to path B delay
       have rows of the project's own at every corner.
     - logic_phases rows phase_gap (at least 0.25 ns) and
       path_b_sampling_delay (at most 2 ns).
   * - C4
     - A whole-circuit run costs 23 CPU-minutes at tt, so CI takes about
       80 minutes on 8 cores.
     - serious
     - Tolerances were tried and rejected, because they move the reset
       residue and THD by more than a tenth of their margins. The
       whole-circuit decks run a lean view of the logic, with the reset
       synchroniser and the CLK54 divider in XSPICE, and both groups of
       bridged lines ramp at one instant. The taps run 8 DAC periods, and
       CI runs the tests and the OTA's configuration beside the filter's.
       A run still takes about 18 CPU-minutes at tt. With the model, the
       flow and four planted faults the final CI took 48.4 minutes on 8
       cores. A run before it took 63.6 minutes, when the tap fault's eight
       runs had two cores. That fault is now aimed at the model bench.
     - cpu_s of every bench and the note Simulation cost. cpu_budget stays
       in the pending list.
   * - C5
     - The worst of eight mismatch samples puts the 27 MHz offset tone at
       -41.7 dB against -40 dB, and nothing cancels the OTA offset.
     - minor
     - An estimate at 3 sigma from the OTA's device mismatch gives -35.7 dB
       (the note Offset tone), and 1000 draws of the model -34.0 dB (the note
       Model records). Offset cancellation is not built.
     - offset_tone_mismatch in eight samples, the estimate, and the
       offset_cancellation item in the pending list.
   * - C6
     - The same offsets give the mismatch samples function errors of -28 to
       -43 dB, which a transmit I channel sees as carrier leakage.
     - minor
     - As C5.
     - The function error printed for each mismatch sample.
   * - C7
     - When a multiplexer switch opens, the output steps by 0.4 to 3.6 mV
       differentially and 35 to 45 mV in common mode for about 2 ns. No
       figure sees it.
     - minor
     - The datasheet shows the output around a switching instant at ss_cold,
       and the model carries the step from a block run.
     - The datasheet's waveform and the model's mux_step_v. The block run
       holds the path side with ideal sources and reads 57 to 71 mV, so the
       model overstates the step.
   * - C8
     - The bench DAC was timed from CLK54, not from DACCLK.
     - minor
     - The bench DAC takes each sample a fixed delay after the simulated
       DACCLK rises, 3 ns in the corner runs and 5 ns in a crossing.
     - The DAC-delay crossing at ss_cold and ss_hot (the note Crossings).
   * - C9
     - The datasheet did not name the DAC source, and a slower source slows
       path A's tracking of each update.
     - minor
     - The datasheet names 250 ohm and 0.5 pF on each input.
     - No bench uses another source.

Review of the buffered references
---------------------------------

The buffered references and the CMFB reset state changed the architecture, so
they were reviewed in the same way before the whole circuit was simulated. The
reviewer had the specification, the plan and the changed cells, and worked
each case with block benches at the worst corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff, 125 C and 1.08 V with wcs passives the four OTA outputs, held
       at VCMO in reset, draw 69 uA out of VCMO. The buffer's source was a
       fixed PMOS of about 70 uA and its NMOS sink was cut off, so VCMO sat
       at 0.403 V in reset and was still 8.8 mV off 120 ns after the
       release. At ff_cold the OTAs push 101 uA into VCMO instead.
     - serious
     - The VCMO buffer has a class-AB output stage that sources or sinks
       150 uA within a few millivolts of its sense. The VBCM replica in the
       bias cell still leaves the OTAs a common-mode error current of 7 to
       25 uA in reset, which the first refresh after the release removes.
       A tighter replica is not built.
     - cmref_loop copies that source and sink 150 uA in reset, with the
       rows cmref_vcmo_stability (60 degrees) and cmref_vcmo_load (5 mV)
       at every corner, and the crossing corners in the crossing record.
   * - R2
     - At power-up the bias cell charges about 10 pF a node with 10 to
       20 uA, so VBN is still far below its level when the startup bench
       releases RST_N at 150 ns, and VCMO comes within 5 mV only 400 to
       540 ns after power-up.
     - minor
     - None in the circuit yet. The startup row, read at 1 us, is met at
       every corner with the release at 150 ns. A start-up charging current
       in the bias cell is not built, and the item bias_power_up stands in
       the pending list.
     - startup at every corner.
   * - R3
     - In reset the outputs sit up to 46 mV from VCMO across the reset
       gates, and the CMFB reset state followed the raw RST_N, so the step
       at the release was not refreshed until CK2 first ran 120 ns later.
     - minor
     - The CMFB reset state comes from the sequencer and ends with the
       paths' own reset, just before CK2 first refreshes.
     - The logic bench (CMR high through reset and the first quarter of
       the first half), and record_cm_drift_mv in multitone.
