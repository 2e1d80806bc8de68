Design review
=============

The plan was reviewed against the specification before design work began. Each
finding below was worked as a concrete failing case. The table keeps the case,
its severity, the fix that went into the plan and the test or run that covers
it. Where that test does not exist yet, the table says so, and the item stands
in ``signoff/pending``.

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
     - multitone image_rejection at ss_hot and ss_cold. The flow's slack and
       the DAC-delay crossing (1 to 5 ns at ss_hot) do not exist yet.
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
     - The whole-circuit benches start from a release between two clock edges.
       The logic bench that sweeps the release across one CLK54 period and the
       flow's constraint on RST_N do not exist yet.
   * - 5
     - With 270 analog and 750 logic devices at transistor level a corner run
       takes 12 to 19 CPU-minutes and CI overruns its 30 minutes.
     - serious
     - Cost measured on a 0.3 us slice first, counters and test decode in
       d_cosim, 0.25 us of start-up from an operating point, tap runs of
       0.5 us, faults aimed at short benches.
     - The CPU time printed by every bench, and the record in
       doc/simulation_cost.md.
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
     - The model's noise row. The model does not exist yet.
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
