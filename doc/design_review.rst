Design review
=============

The Mislope architecture was reviewed before any design work by reviewers who had no part in it and
read only the requirements, the architecture, the locked limits and the tool notes. Each finding below is a case that fails
on the architecture as first written, with the fix taken and the run that covers it. A second reading of the
fixed architecture added the cases R1 to R5. The results of F1 to F10 and R1 to R5 come from the schematic of
the first cut; the repairs that followed are in their own tables below. A result gives the figures
read after its repair, or those of the CI run on commit cc87a1c where that run changed the row's
standing. The datasheet gives every row's figures from that run, and the review benches' figures
are in ``doc/review_results.md``.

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
     - Holds. Decisions at 0.2 V switch in 15.0 ns at ss_cold and 16.6 ns at ss_hot, and the pair still switches up to 0.60 V at ss_cold (``comparator_cm``). Both ss corners convert 235 fC within 7% untrimmed (``convert_corners``).
   * - F2
     - At ss_cold both ends of a plain reset switch sit at vcm, about 0.95 V, where neither an NMOS
       nor a PMOS conducts. The reset loop rings and clear never settles.
     - serious
     - Bootstrapped NMOS reset switch, vcm lowered to VGS + 0.15 V.
     - ``switch_ron`` at every corner; ``reset_loop`` at ss_cold
     - Holds. Reset switch 0.59 kOhm at ss_cold over 0.7 to 0.95 V (``switch_ron``); reset-loop margin 59.7 degrees at ss_cold.
   * - F3
     - Connect and sample transmission gates do not conduct from 0.6 to 0.8 V at ss_cold, and a wide
       connect NMOS carries 2 to 12 fC of level-dependent channel charge.
     - serious
     - Connect, sample_rst and sample_sig use the same bootstrapped switch cell with a matched dummy.
     - ``switch_ron``; ``loop`` at 0.7 V at ss_cold
     - Holds. Connect 0.28 kOhm and sample 1.22 kOhm at ss_cold over 0.2 to 0.8 V (``switch_ron``); loop margin 91.1 degrees at 0.7 V at ss_cold.
   * - F4
     - At ff_hot signal-dependent injection of 0.13 to 1.4 fC per window puts sixteen windows 0.8 to
       9% away from one.
     - serious
     - Bootstrapped switches with dummies, reset and connect opened in two steps (main device, then a
       minimum device two cycles later).
     - ``dark_frame`` at every corner; ``accumulation`` and ``accumulation_mismatch``
     - Open. Repaired as P2 and L1 below, where the present figures stand.
   * - F5
     - With both sample switches open and reset on, the OTA output carries about 0.57 pF, the
       crossover moves near 100 MHz and the reset loop keeps 1 to 13 degrees.
     - serious
     - From hold on, clear is closed together with reset, adding cf to the loop node.
     - ``reset_loop`` (worst of clear, shutter and conversion states) at every corner
     - Holds. Worst state is conversion, 53.3 degrees at ff_hot and 56.0 at tt (``reset_loop``).
   * - F6
     - On the first frame c_rst holds whatever the operating point left, and the reset sample is
       kicked by up to 0.3 V.
     - serious
     - c_rst tracks the output together with c_sig from the start of clear.
     - ``first_frame`` with rst_hold started at 0 V and at vcm
     - Holds. 235 fC held 471.56 and 471.55 mV at tt for the two starting levels (0.0014%), 0.0016% at ss_cold (``first_frame``).
   * - F7
     - A dark channel with -1 mV comparator offset has already switched when the ramp starts, and a
       stop on the edge never comes.
     - moderate
     - Pedestal of about 10 mV, applied when c_sig opens for the hold, and an underflow flag when
       the comparator is already high on the first sample after the ramp starts.
     - zero-charge channel conversion; logic bench case (not built yet)
     - Holds on the transistors: zero charge reads codes 5 to 6 over the corners and 5 to 6 over five mismatch samples (``dark_code``, ``dark_code_mismatch``). With the pedestal stepped by the ramp start, the comparator had not fallen at 85 C when the blanked cycles ended, and zero charge underflowed at ss_hot and ff_hot. The logic bench case is not built yet.
   * - F8
     - Gates of 60 ns with 2-cycle gaps at ss_hot leave 4 to 6% of the charge behind.
     - serious
     - Minimum window of 15 cycles and minimum shutter of 10 cycles in the sequencer.
     - ``short_windows`` at ss_hot
     - Holds on the schematic and is open on the extracted integrator. Repaired as P6 below, where the present figures stand.
   * - F9
     - The test step carries the absolute MIM value (12%), and the comparator gate attenuates the ramp
       by 15 to 25%, so the corners cannot be trimmed back.
     - serious
     - The corners convert the exact detector charge; the test step is converted at typical only.
     - ``convert_typical`` and ``convert_corners``
     - Holds. Test step at tt 0.5%; detector charge at word 16 within 0.5 to 7% over the corners.
   * - F10
     - With a mirror ratio of 2 the OTA noise factor is about 6.5 gamma and one window reads about
       600 e-.
     - serious
     - Mirror ratio 1, input devices at about 9 uA each.
     - ``noise`` with each sample's share printed
     - Open. Repaired as P1 below, where the present figure stands.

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
     - Fixed. Every channel run loads its word through trim_load and trim_data. The logic bench check of load and reset value is not built yet.
   * - R2
     - A bootstrap capacitor recharges only while its switch is off, and reset and both sample
       switches stay on from power-up and through long idle times.
     - Every frame starts with a two-cycle recharge step in which all bootstrapped switches are off.
       Window and shutter on-times are limited in the datasheet.
     - Fixed in the sequencer. A switch held on through a 100 ns supply ramp recharges to 1.62 V at ss_cold and 1.98 V at ff_hot in the one 10 ns off cycle, and its resistance then equals the steady value (``boot_recharge``). The longest window and shutter, 2 us, are stated in the README's operating table from the ``droop`` run at ff_hot.
   * - R3
     - Trimming with the test step puts cinj's absolute error (up to 12%) into the trim word.
     - The trim procedure must model the injected charge as the corner's cinj times 1.0 V and search
       for the code that this charge should read.
     - Not built yet. The rule is part of the trim item on the pending list.
   * - R4
     - Charge arriving between the reset sample and the first gate was integrated.
     - The sequencer enters a shutter when gate is low at the end of the reset sample.
     - Fixed. A 235 fC packet before the first gate leaves the gated 235 fC at 0.5% from code 200 (``charge_before_gate``, tt).
   * - R5
     - No block produced the 10 mV pedestal.
     - The pedestal is a named capacitor in the sample stage, stepped by ramp_run.
     - Fixed. xc_ped (9 fF) in the sample stage; zero charge reads codes 6 to 9 (``dark_code``).

Repairs of the first cut
------------------------

The first cut met its rows at typical in a bench kinder than the channel. The repairs below each
answer a failing case read from that cut. Results name the row or bench and come from the extracted
integrator with the other blocks as schematics, unless they say schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 29 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - P1
     - Noise of one window read 916 e- at tt against 600 e-, and the estimate added kT/C of both hold
       capacitors on top of ``.noise``, which already carries the sample switches' noise.
     - serious
     - Per-device spectra weighted by the double sampling, kT/C no longer added twice, the ramp
       precharge opening added; follower current doubled.
     - ``noise`` at tt, with each device group's share printed
     - Open. 737.6 e- at tt against 600 e- (``noise``). Three attempts on the OTA are in the design notes; a band-limiting sample switch was estimated at 650 to 690 e- at best and not built.
   * - P2
     - OTA gain of 46 to 61 dB at 0.2 V output, so each reconnect left C_in times the virtual-ground
       step on cf; each empty window added 0.40 to 0.60 fC against 0.1 fC.
     - serious
     - Regulated NMOS output cascode; fine switches without dummies, used as a cancelling pair;
       boost-control pull-up lengthened against leakage at ff_hot.
     - ``open_loop`` (``ota_gain_low``, ``ota_gain``), ``dark_frame``, ``accumulation``,
       ``accumulation_mismatch``
     - Gain holds (``ota_gain_low``, ``ota_gain``). On the extracted integrator ``dark_frame`` reads -0.42 to 0.26 fC per window and ``accumulation`` 0.25, 1.85, 2.12 and 1.06% at tt, ss_cold, ss_hot and ff_hot (``accumulation_mismatch`` 0.16 to 3.17%), open (L1, C1, D1, D2).
   * - P3
     - Bias outputs took 6.9 to 13.2 us to settle after the supply ramp, against 5 us, because the
       vcm filter charged slowly.
     - moderate
     - A follower drives vcm with the filter bypassed for about 2 us after the reference flows, then
       fades out. The start-up bench now also watches the ramp's gate line, which a clamp from a
       sense copy of the ramp's diode holds for about 12 us.
     - ``startup`` at every corner; ``settle`` for the filter's purpose
     - Open. The gate line, vcm and vrst settle within 4.8 us, but the ramp's units take about 10 us to fill, and ``startup`` reads 12.9 to 16.7 us over the corners (38.5 to 39.3 us without the clamp).
   * - P4
     - The comparator's input capacitance rose from 195 to 394 fF over the swing and bent the ramp
       at sig_hold by 3.4 to 4.3 LSB.
     - serious
     - A shorter inp side, an inn side three times larger for offset, and two gate capacitors of
       opposite sense on sig_hold.
     - ``ramp_line`` at every corner
     - Holds. 0.15 to 0.46 LSB over the corners (``ramp_line``).
   * - P5
     - Five mismatch samples spread by 2 to 5 codes, mostly from the weak-inversion reference diode
       and the 3.6 um2 ramp bias device.
     - serious
     - Reference and every ratio-setting branch as strings of long sections in strong inversion;
       larger ramp PMOS units and NMOS turnaround.
     - ``gain_mismatch`` (sigma over eight samples at tt), ``trim_mismatch``
     - Open. 0.76 codes (``gain_mismatch``); the extracted integrator's charge gives 0.48 codes and the comparator 0.53 in these draws. The ramp branch now runs at 2 uA on twice the gate (``ramp_current_mismatch`` 0.17%); ``comparator_offset_mismatch`` reads 1.1 mV against 1 mV; ``trim_mismatch`` 4 to 5 codes at word 16 untrimmed.
   * - P6
     - Sixteen 15-cycle windows with 10-cycle gaps landed 15.1% from one window at ss_hot, because
       the loop had to pull c_sig back from vcm after every shutter.
     - serious
     - c_sig holds through shutters and reconnects with cf; a 1 pF shutter load keeps the reset
       loop stable; the longest window and shutter are stated from a droop run.
     - ``short_windows`` at every corner; ``droop`` at ff_hot
     - Open at ff_hot. 0.03, 1.97, 1.76 and 2.09% at tt, ss_cold, ss_hot and ff_hot on the extracted integrator (``short_windows``, CI run on commit cc87a1c), with the cause of D2. The longest window and shutter are 2 us (``droop``, schematic).
   * - P7
     - In the channel's own frame the output was 2 mV from its final value 120 ns after the packet
       at tt, while the settle bench, with a kinder sequence and stand-in loads, read 0.14 mV.
     - serious
     - The settle bench runs the channel's frame with the real ramp and comparator; c_sig held
       through shutters; ramp precharge switch widened from 2/0.5 to 16/0.15 um, which removed a
       slow pole-zero pair in the OTA's load.
     - ``settle`` in both configurations
     - Holds. 0.22, 0.62, 0.73 and 0.44 mV at tt, ss_cold, ss_hot and ff_hot on the extracted integrator with the packet 60 ns after the gate (``settling``, in both configurations); the stretch row reads 269 to 2419 uV.
   * - P8
     - At word 16 the packet read 7% from code 200 at ss_cold, and 193 to 215 over supply and
       temperature at each process, because the ramp bias device sat at the edge of saturation.
     - moderate
     - The ramp bias branch in saturation, as a string matched to the reference.
     - ``convert_corners``; channel runs over 1.62 to 1.98 V and -30 to 85 C (schematic)
     - Holds. 1.5 to 2% over supply and temperature at each process (schematic channel runs at word 16); ``convert_corners`` 0.5 to 3.5%.
   * - P9
     - ``--at trim_word=16`` stopped the channel bench, and a missing logic library looked like a
       conversion that never finished.
     - minor
     - The bench reads an integral word written as a float, refuses a fraction, and names a missing
       logic library with the command to run; ``make convert`` converts one frame.
     - unit tests in ``tests/test_channel.py``
     - Fixed.
   * - P10
     - Every bench shunted iref with 10 MOhm, so the trim ran on 4.92 uA.
     - serious
     - 1 GOhm source, trim searched again.
     - ``trim_nominal_reference``
     - Holds. Code 201 at ff. Power and ``short_windows`` moved past their limits.
   * - P11
     - Five datasheet statements said more than holds: power's scope, the earliest packet, short
       gates, the state before the first frame, and settling with unsettled bias.
     - minor
     - Each narrowed to what holds.
     - RTL and settle runs outside the sign-off
     - Narrowed.
   * - P12
     - Power read 161.4 uW at tt with settled bias, because the clamp's ramp current copy ran to vdd
       after the start.
     - moderate
     - The copy now feeds the comparator's bias.
     - ``power``, ``power_settled``
     - Holds. 158.6 and 159.6 uW.
   * - P13
     - Sixteen 15-cycle windows 1 us apart read 2.16% at ss_cold, while the datasheet called
       accumulation met.
     - moderate
     - Row added and listed, with the cause of C1.
     - ``accumulation_shortest``
     - Open. 0.08 to 2.16%.
   * - L1
     - On the extracted integrator sixteen windows landed 36% from one window, because the first
       drawing spread each switch over four rows and coupled the switch drives and the output into
       the floating input and cf bottom plate.
     - serious
     - Each switch in one row with its capacitor, the pass devices beside cf and cinj, charge-holding
       nodes on shielded top tracks, the output from the channel below, the drives on their own
       spine, bootstrap capacitors of 290 fF.
     - ``accumulation`` and ``dark_frame`` on the extracted integrator
     - Open. 36% with the first drawing, 19% with each switch in one row, 11.8% with the quiet nodes shielded and the drives on their own spine, and 1.91 to 10.69% over the corners with the pass devices beside cf and larger bootstrap capacitors (``accumulation`` at tt, then every corner). The fine gates then moved to the channel below the top row (0.66 to 0.06 fF onto cf_out) and the output to the left spine, off reset_on (53 fF to none); with the switch repairs of C1, ``accumulation`` reads 0.25 to 2.12% over the corners.

Reading of the repairs
----------------------

The repairs that changed a block's topology or the switching sequence (P2, P3, P6) were read by a
reviewer who had no part in them and got only the requirements, the architecture and the change.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Result
   * - C1
     - Sixteen 14.7 fC windows against one 235 fC window, with the charge through cinj: +3.46% at tt,
       +2.23% at ss_cold, because connect_fine opens at the window level with the OTA open loop
       while reset_fine opens at vcm in closed loop, so the pair does not cancel at every level.
     - serious
     - The shutter load stays on until connect_fine closes, through a latch; c_sig opens one step
       after connect_fine in a shutter; the fine switches open over a few nanoseconds; connect_fine
       is 1.68 um against reset_fine's 0.84 um.
     - Open. ``accumulation`` reads 0.01, 1.97, 1.94 and 1.38% at tt, ss_cold, ss_hot and ff_hot on the extracted integrator, ``accumulation_shortest`` 0.08 to 2.16% and ``accumulation_mismatch`` 0.18 to 2.08% (CI run on commit cc87a1c); the second reading (D1, D2) shows why one width cannot balance the pair at every corner.
   * - C2
     - In shutter steps 1 and 2 connect_fine alone held the loop with c_sig off and the shutter load
       off, and the loop rang near 87 MHz with about 30 degrees of margin, leaving up to 1.1 mV on
       ``in`` when connect_fine opened at ff_hot.
     - moderate
     - c_sig now stays on in a shutter until connect_fine opens.
     - Fixed in the sequencer; covered by ``accumulation`` and ``short_windows``.
   * - C3
     - With a 20 us supply ramp at ss_cold the power-up follower lets go before vdd is final and
       leaves vcm 116 mV low, and with a 1 us ramp its offset leaves vcm 3.65 mV low for about
       17 us at -30 C.
     - moderate
     - A detector holds the power-up delay while vdd still rises, and a bootstrapped switch
       bypasses the filter from then until the end of the start. Driving the filter device's gate to
       vdd cannot work: at ss_cold it already sits at 1.596 V with vdd at 1.620 V.
     - Fixed. With a 20 us supply ramp vcm is within 1% 0.6 us after vdd is final, and the step
       when the bypass opens is 0.9 to 2.3 mV (``startup --at ramp_us=20``, schematic bias).
   * - C4
     - The shared switch cell lost its wire estimates with the drawing, so the sample stage's
       schematic switches ran with none.
     - moderate
     - A switch variant with the estimates serves the undrawn sample stage; the integrator is
       simulated extracted.
     - Fixed.

Second reading of the repairs
-----------------------------

The later repairs that changed the switching sequence or a block's topology (the shutter load's
latch, the slow fine switches and the wider connect_fine, c_sig opening after connect_fine, the
pedestal with the hold, the bias start-up clamp and filter bypass) were read by a second reviewer
who had no part in them and got only the requirements, the architecture and the change. The
reviewer drove the schematic integrator, bias and sample stage with the sequencer's own switch
pattern over three shortest windows and two shortest shutters at tt, ss (-30 C, 1.62 V) and
ff (85 C, 1.98 V), and ran the fine switch and the bias block alone. The reviewer found the load
latch defined in every state of the sequencer, the last sample taken while the loop holds, the
pedestal applied and removed in every path, and the start-up proof against a 100 mV dip, and did not
read the comparator, the ramp, the clamp on the real gate line or the extracted drawing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Result
   * - D1
     - On the schematic integrator each shutter-window cycle leaves -1.00 fC at tt, -1.67 fC at ss and
       -0.53 fC at ff on cf, because connect_fine's opening moves cf by -5.77 mV at ss and
       reset_fine's opening moves it back by only +3.65 mV; fifteen extra windows then miss the 2%
       of ``accumulation``. With zero charge, three windows at ss leave 2.87 mV against the 9.66 mV
       pedestal.
     - serious
     - Not changed. The extracted integrator, which the sign-off simulates, reads -0.39 to 0.23 fC
       per window (``dark_frame``); the schematic has no wiring on the fine gates (D4).
     - Open. ``accumulation``, ``dark_frame`` and ``short_windows`` hold the case on the extracted
       integrator and stand in the pending list with their figures.
   * - D2
     - connect_fine at 1.2 um and at 1.68 um moves every corner together, and the spread between
       ss and ff stays near 1.15 fC per window, about twice what ``accumulation`` allows, because a
       switch that opens at the output level cannot balance one that opens at the input level over
       the corners.
     - serious
     - Not changed. The proposed fix cancels connect_fine's charge where it lands, with a
       bootstrapped half-width dummy on cf_out switched opposite to it, or reorders the steps so
       that the opening that carries the charge is on a node the loop holds.
     - Open; the next repair of the fine pair.
   * - D3
     - The change's own worst case, -0.39 fC per window, is 2.5% of 235 fC over fifteen extra
       windows, above the 2% of ``accumulation``.
     - moderate
     - The figure is reported as missed, not as met: ``dark_frame`` keeps its 0.1 fC limit, and
       ``accumulation`` is read directly.
     - Open with D1.
   * - D4
     - The fine switch's gate falls in 0.64 ns at ss without wiring and in 2.85 ns with the 110 fF
       of the drawing, so the slow opening rests on the drawing's wiring, and the schematic and the
       extracted integrator disagree by 0.58 fC per window at ss.
     - moderate
     - Not changed. The fall time should be set by a drawn element, such as a capacitor on the gate
       or a current-limited discharge sized against a known load, not by the wiring.
     - Open. The sign-off simulates the extracted integrator in every bench.
