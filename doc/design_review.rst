Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and read only the
requirements, the plan, the locked limits and the tool notes. Each finding below is a case that fails
on the plan as first written, with the fix taken and the run that covers it. A second reading of the
fixed plan added the cases R1 to R5. Results name the run that produced them and say whether they
come from the schematic or the model.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - F1
     - At ss_cold a PMOS input pair at 1.62 V accepts at most about 0.45 V of common mode, while a
       crossing at the signal level sits at 0.67 V (0.8 V at code 255). The counter runs to 255.
     - serious
     - The ramp runs down on the bottom plate of c_sig, so every decision is taken near the reset
       level of 0.2 V.
     - ``comparator_cm`` at ss_cold and ss_hot; ``channel`` at both ss corners
     - RESULT_F1
   * - F2
     - At ss_cold both ends of a plain reset switch sit at vcm, about 0.95 V, where neither an NMOS
       nor a PMOS conducts. The reset loop rings and clear never settles.
     - serious
     - Bootstrapped NMOS reset switch, vcm lowered to VGS + 0.15 V.
     - ``switch_ron`` at every corner; ``reset_loop`` at ss_cold
     - RESULT_F2
   * - F3
     - Connect and sample transmission gates do not conduct from 0.6 to 0.8 V at ss_cold, and a wide
       connect NMOS carries 2 to 12 fC of level-dependent channel charge.
     - serious
     - Connect, sample_rst and sample_sig use the same bootstrapped switch cell with a matched dummy.
     - ``switch_ron``; ``loop`` at 0.7 V at ss_cold
     - RESULT_F3
   * - F4
     - At ff_hot signal-dependent injection of 0.13 to 1.4 fC per window puts sixteen windows 0.8 to
       9% away from one.
     - serious
     - Bootstrapped switches with dummies, reset and connect opened in two steps (main device, then a
       minimum device two cycles later).
     - ``dark_frame`` at every corner; ``accumulation`` and ``accumulation_mismatch``
     - RESULT_F4
   * - F5
     - With both sample switches open and reset on, the OTA output carries about 0.57 pF, the
       crossover moves near 100 MHz and the reset loop keeps 1 to 13 degrees.
     - serious
     - From hold on, clear is closed together with reset, adding cf to the loop node.
     - ``reset_loop`` (worst of clear, shutter and conversion states) at every corner
     - RESULT_F5
   * - F6
     - On the first frame c_rst holds whatever the operating point left, and the reset sample is
       kicked by up to 0.3 V.
     - serious
     - c_rst tracks the output together with c_sig from the start of clear.
     - ``first_frame`` with rst_hold started at 0 V and at vcm
     - RESULT_F6
   * - F7
     - A dark channel with -1 mV comparator offset has already switched when the ramp starts, and a
       stop on the edge never comes.
     - moderate
     - Pedestal of about 10 mV at the ramp start, and an underflow flag when the comparator is
       already high.
     - zero-charge channel conversion; logic bench case (not built yet)
     - RESULT_F7
   * - F8
     - Gates of 60 ns with 2-cycle gaps at ss_hot leave 4 to 6% of the charge behind.
     - serious
     - Minimum window of 15 cycles and minimum shutter of 10 cycles in the sequencer.
     - ``short_windows`` at ss_hot
     - RESULT_F8
   * - F9
     - The test step carries the absolute MIM value (12%), and the comparator gate attenuates the ramp
       by 15 to 25%, so the corners cannot be trimmed back.
     - serious
     - The corners convert the exact detector charge; the test step is converted at typical only.
     - ``convert_typical`` and ``convert_corners``
     - RESULT_F9
   * - F10
     - With a mirror ratio of 2 the OTA noise factor is about 6.5 gamma and one window reads about
       600 e-.
     - serious
     - Mirror ratio 1, input devices at about 9 uA each.
     - ``noise`` with each sample's share printed
     - RESULT_F10

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - ID
     - Failing case
     - Fix
     - Result
   * - R1
     - The trim word lived in a register that nothing could write or read, so a finished macro
       could never apply its recorded word.
     - The logic has a trim data input and a load strobe, and its trim outputs drive the ramp. The
       channel bench loads the word through them.
     - RESULT_R1
   * - R2
     - A bootstrap capacitor recharges only while its switch is off, and reset and both sample
       switches stay on from power-up and through long idle times.
     - Every frame starts with a two-cycle recharge step in which all bootstrapped switches are off.
       Window and shutter on-times are limited in the datasheet.
     - RESULT_R2
   * - R3
     - Trimming with the test step puts cinj's absolute error (up to 12%) into the trim word.
     - The trim procedure must model the injected charge as the corner's cinj times 1.0 V and search
       for the code that this charge should read.
     - RESULT_R3
   * - R4
     - Charge arriving between the reset sample and the first gate was integrated.
     - The sequencer enters a shutter when gate is low at the end of the reset sample.
     - RESULT_R4
   * - R5
     - No block produced the 10 mV pedestal.
     - The pedestal is a named capacitor in the sample stage, stepped by ramp_run.
     - RESULT_R5
