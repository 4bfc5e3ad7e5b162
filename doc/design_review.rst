Design review
=============

The plan was reviewed before design work started, by reviewers who had only the requirements and the plan.
Each row is a failing case that they showed, and the fix that the design now carries.
A second reading of the plan found three more cases (rows 12 to 14).
The changes that followed from them, and the other departures of the first circuit from the plan, were reviewed the same way by a reviewer who had only the requirements, the plan and the list of changes (rows 15 to 18).
The first whole channel was then reviewed from its cells, benches, logic, waveforms and a clean-clone CI run (rows 19 to 24).
Three changes meant to make the channel bench cheaper were reviewed by a reviewer who had only the requirements, the plan and the list of changes (rows 25 to 29): VALID from the second conversion after reset, the kit buffers between the logic and the DAC's switch inputs removed, and the bench's RE ramp started before reset ends.
The comparator's clock gate, CLK as a digital pin of the logic, and the reset synchronizer were reviewed the same way (rows 30 to 36).
The channel of commit 870447b was reviewed again from its cells, benches and a clean-clone CI run; rows 37 to 39 are the findings on the DAC's source side and on the reset.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - IBIAS from a source with 100 MOhm in parallel loses 0.9% of the bias, so the 400 nA subtraction moves
       while the 40 nA input does not: 44.0 nA at ff_hot and 36.1 nA at ss_cold by hand.
     - high
     - The bench source has 10 GOhm. Every current comes from one 40 nA unit device in integer ratios
       (DAC unit 2, reference 5, IBIAS diode 25), so the background cancels in ratio.
     - channel rows ``residual_typical`` and ``residual``
   * - 2
     - A PMOS input pair has no room for its tail at ss, 1.71 V, 0 C, and the PMOS array gate line collapses.
     - high
     - nfet_01v8_lvt input pair; pfet_01v8_lvt current devices at about 0.2 V overdrive.
     - ``ota_loop`` and ``channel`` at ss_cold; the crossing runs (still to be run)
   * - 3
     - An 80 uS OTA leaves C_dl dI/gm of charge in transit on the electrode, and the first two frames read
       43.5 to 44.3 nA for 40 nA.
     - high
     - Recycling folded cascode of at least 200 uS, VALID from the fourth conversion, and the channel bench
       measures conversions 4 and 5.
     - channel rows; the 5 nA and code-step cases of ``make cases``, which failed on the first channel top and
       are not yet rerun (pending ``channel_cases``); ``model_agreement`` once the model exists
   * - 4
     - The integrator has no DC feedback, so .noise and .ac find the output at a rail.
     - high
     - A bench-only 1 TH inductor across C_f, the DC current at WE balanced, and the output checked within
       VCM +- 50 mV before the analysis.
     - ``noise`` and ``ota_loop``, which print the offset that they check
   * - 5
     - A 2 uA class-A dump buffer moves DUMP by 60 to 135 mV at 1.4 uA, which pushes the worst code change
       to 17 to 21 fC.
     - medium
     - Class-AB dump buffer of 3 uA that holds DUMP within 10 mV at +-1.4 uA.
     - ``charge`` and ``dump_loop``
   * - 6
     - The VCM low-pass is still moving when reset ends, and WE follows it through 1 nF.
     - high
     - Pseudo-resistor low-pass of seconds on 30 pF of MIM, and a 100 kOhm divider that drives VCM during
       reset and settles it within 1 mV.
     - channel rows, which start from 0 V supply with reset low
   * - 7
     - The first conversion after reset reads up to +-200 nA, an input beyond range wraps the 10-bit counters,
       and a DAC_LOAD during reset is dropped.
     - medium
     - VALID from the fourth conversion, OVERRANGE frames that close at clock 0 so counters never wrap, and
       DAC_LOAD taken on every edge, reset included, through the reset synchronizer (row 17).
     - the logic bench (``logic_bench``, ``logic_reset``)
   * - 8
     - A DAC that flips its whole code at a triangle corner leaves up to 8 pC on C_f.
     - medium
     - The host steps the DAC one unit at a time at the half-unit crossings of the 10 us exponential; the OTA
       keeps its gain over VCM +- 0.6 V.
     - the model's cycle replay, and a crossing run at ss_cold with 100 nA (both still to be built)
   * - 9
     - The supply budget left out the logic, about 10 uA for some 60 flip-flops.
     - medium
     - Transistor blocks budgeted at 27 uA; the datasheet adds the flow's power figure for the logic.
     - ``supply_current``; the flow bench's ``logic_supply_ua`` (row ``logic_supply``, 7.32 uA at tt on the
       workload VCD)
   * - 10
     - The channel run is too long for CI.
     - medium
     - RE follows VDD/2 during the supply ramp, faults go on short benches only, and the channel's CPU time is
       measured.
     - the measured CI time in the project's notes
   * - 11
     - "Extracted DAC" is not visible in a models configuration, and the 3 nA residual needs the five DAC
       units matched, which no locked row states.
     - limits
     - The drawn DAC gets its own analog configuration; units sized for 3 sigma of at most 3 nA on five units.
     - ``dnl`` mismatch run now; the DAC configuration once the array is drawn
   * - 12
     - A step of the residual from 0 to 100 nA right after a turn-off integrates for a whole frame: 1.0 V on
       10 pF, past the OTA's range, and long and short conversions then alternate.
     - high
     - The reference fires at clock 250 as well as at clock 0, which halves the longest unopposed
       integration to 5 pC (0.5 V). Conversions close only at the turn-off of a firing that was on at clock 0.
     - the logic bench's 0 to 100 nA step case; a channel step run still to be added
   * - 13
     - In test mode a source unit is always read against the sink reference and a sink unit against the
       source reference, so two chips that subtract 400 nA and 388 nA give the same test counts.
     - medium
     - In test mode, code 0 switches sink unit 1 and source unit 1 onto WE together; their difference gives
       the ratio between the polarities.
     - the logic bench's test-mode cases
   * - 14
     - The channel bench used only the rising ramp, the sink units and the sink reference, so a 2% error of
       the NMOS-to-PMOS mirror would pass every transistor row.
     - high
     - The channel bench runs both ramps (code +5 with +40 nA, code -5 with -40 nA) at every corner and
       reports the polarity that lies farther from 40 nA.
     - ``residual_typical`` and ``residual``
   * - 15
     - After the second firing, a clock-250 firing that was still on at clock 0 closed the conversion as an
       overrange; the firing then crossed some 30 clocks later and closed a conversion of N_tot = 29,
       N_ref = 29, reading 200 nA for a 100 nA step, with VALID high.
     - high
     - Only a firing that was already on at the previous clock 0 closes as an overrange; a clock-250 firing
       still on at clock 0 becomes the main firing and the conversion closes at its turn-off.
     - logic bench case "step after clock 0", which fails on the earlier rule with two 200 nA readings
   * - 16
     - The port table said VALID pulses after every turn-off edge, so a host would count the turn-off of the
       clock-250 firing as a second conversion.
     - medium
     - VALID pulses only when a conversion closes (the main firing's turn-off, or an overrange close); the
       logic already did so, and the port description now says it.
     - logic bench (its model checks VALID at every edge)
   * - 17
     - A code loaded during reset must be held on DAC_LOAD through the last reset edge; a host that drops
       DAC_LOAD with RST_N, behind a reset synchronizer, would convert with code 0 and clip the integrator.
     - medium
     - RST_N, DAC_LOAD, the code and the sign pass through the same two synchronizer stages, so the load
       that the last reset sample holds is taken before the logic starts, on the third CLK edge after RST_N
       rises. Reset clears the code only after two samples without a load, which covers a load and a
       release that the two stages resolve on different edges.
     - the logic bench's code register test and the steady case whose load ends as RST_N rises
   * - 18
     - "The polarity farther from 40 nA" read literally would always pick the falling ramp's -40 nA.
     - low
     - The channel bench compares each polarity's result, times its expected sign, with 40 nA, so a sign
       error fails.
     - ``tests/test_conversion.py`` (worst in both orders, and a swapped sign)
   * - 19
     - At ff_hot COMP rose about 1 ns after most rising clock edges and fell at the falling edge, whichever side
       of the threshold the integrator sat, so references turned off at random and the rising ramp read
       54.53 nA. The cell alone made 4 wrong decisions in 32 at -9 to -19 mV with a 5 ns maximum step.
     - high
     - The latch, its output gates, the SR pair and the Schmitt node each carry about 35 fF of MIM, so the
       solver's truncation control follows them and no step across a clock edge can settle them in either
       state. The logic still samples COMP on the rising edge, about 80 ns after the decision.
     - ``comparator`` bench at every corner (``comparator_decisions``, ``comparator_margin``); ``residual`` at
       ff_hot
   * - 20
     - Five PMOS units mismatch with sigma 3.4 nA against their share of IBIAS at ff_hot, three times what the
       residual row allows; the DNL row's end-point LSB cannot see it.
     - high
     - A mismatch bench of the five-unit sums and both references, with 3-sigma rows of the project's own.
       Stacked long units met those rows but cost 1200 more transistors and 210 us of start-up, so they are not
       in the channel yet.
     - ``mismatch`` (30 samples at tt); listed as pending
   * - 21
     - One polarity of the channel bench cost 33.9 CPU minutes at tt and about 45 at ff_hot, past what CI can
       hold on a 2-core machine.
     - high
     - The bench clock is gated during reset and the run stops after conversion 5, both with events identical to
       a tight run at tt; ``option bypass=1`` moved a firing and was dropped.
     - the channel bench's ``cpu_minutes``; still three times the aim, listed as ``ci_time``
   * - 22
     - The OTA gave 165 uS (ff_hot) and 185 uS (ss_cold) against 200 uS, and 57.3 dB at VCM + 0.6 V at
       ss_cold against 60 dB.
     - medium
     - Regular-threshold recycling mirrors at L = 1 and 1:6, a pair twice as wide, 49 tail fingers and 20 pF of
       compensation at WE.
     - ``ota_loop`` rows ``ota_gm``, ``ota_gain_low``, ``ota_gain_high`` and ``phase_margin`` at every corner
   * - 23
     - The charge bench held DUMP with an ideal source; with the real dump buffer DUMP swings about 80 mV and
       the worst charge at ff_hot rises from 3.81 to 4.28 fC.
     - low
     - The bench drives DUMP from the dump buffer and measures each change over a window in which the current
       has settled.
     - ``charge`` at every corner
   * - 24
     - VCM had no DC point in the noise bench (0.884 V at ff_hot against 0.945 V), and the reset leg's PMOS
       switch leaked 20 nA at ff_hot into the divider tap.
     - low
     - Both reset-leg switches are at L = 0.5, which leak a few pA, and VCM has an operating point of its own
       with reset released (row 40).
     - ``noise`` (``vcm_error_mv``) at every corner
   * - 25
     - With VALID from the second conversion, the first firing after release lasts only a few clocks while the
       next lasts about 20 us, so the transit charge left at their turn-offs differs by about 0.7 pC. By hand at
       gm = 200 uS, conversion 2 reads 7.2 nA high and conversions 2 and 3 together 3.4 nA high at 40 nA.
     - high
     - VALID stays from the fourth conversion. A channel run at tt with the RE ramp started at 10 us read
       conversion 2 at 138.7 nA (rising) and -78.2 nA (falling), because WE is still 4.8 mV above its final
       level when reset ends, so the change was dropped.
     - the channel bench, conversions 4 and 5; the runs are in doc/cpu_time.md
   * - 26
     - A host that starts the scan, or loads the code, only when reset ends leaves up to 6 pC of electrode lag
       at release, which rings through the first conversions with OVERRANGE low.
     - medium
     - The datasheet's host procedure must load the code during reset and treat VALID as the first usable
       conversion. The channel bench starts the triangle at release, which is the plan's case and the harder
       one for the first valid conversions.
     - the channel bench at every corner
   * - 27
     - Near the range edge the fixed-start dual slope maps one firing's length error onto the next with gain
       -I / (200 nA - I), which reaches -1 at 100 nA. At 95 nA an overrange frame is followed by a conversion
       that closes 3 clocks later with N_ref = N_tot = 3, reading 200 nA with VALID high and OVERRANGE low.
     - medium
     - The conversion that the stretched firing closes at its turn-off keeps OVERRANGE, like the frames
       before it. The datasheet must still state the usable range.
     - the logic bench's range-edge cases (92, 95 and -98 nA after an excursion to 300 nA), which fail on
       the earlier rule with full-scale readings of 3, 370 and 235 clocks
   * - 28
     - Removing the kit buffers between the logic and the DAC's switch inputs puts the cosimulation's ideal
       0.5 ns ramps straight onto an analog block, and no run would then see the drivers' load or skew.
     - medium
     - The buffers stay in the channel top, although removing them saved about a fifth of the channel bench's
       CPU time.
     - ``charge`` and the channel bench, with the buffers in the netlist
   * - 29
     - A code register with an asynchronous clear would override a DAC_LOAD during reset, so a host that
       loads only during reset would start with code 0 and 440 nA into WE.
     - low
     - The code register has no asynchronous reset and DAC_LOAD wins over reset.
     - the logic bench's code register test (load in reset and across the release)
   * - 30
     - The channel cases' decks take the bench clock, which stopped at 600 us, while two cases run to 710 and
       810 us, so their later conversions had no clock.
     - high
     - The clock file runs to each deck's own stop time.
     - ``make cases`` (outside CI)
   * - 31
     - DAC_CODE and DAC_SIGN went through synchronizer flops of their own. A bus that moves 1 ps before an edge
       while DAC_LOAD falls 1 ps after it loaded code +10 in place of -5 in Icarus, 1.2 uA into WE.
     - high
     - Only DAC_LOAD is synchronized. The code register takes the bus when the load leaves the stages, and the
       host must hold the bus until two edges after DAC_LOAD falls (the datasheet's host procedure).
     - the logic bench's load cases, with the bus moved three edges after DAC_LOAD falls
   * - 32
     - The cases bench still put clock 0 at 80.2 us, so the residual step came 300 ns before clock 0 instead of
       100 ns after it.
     - medium
     - Clock 0 is computed from the end of reset and the synchronizer's two edges (80.6 us).
     - ``make cases`` (outside CI)
   * - 33
     - When the logic runs ahead of the analog solver across a rejected step, an input that changes inside the
       gap reaches the logic late, and only the Icarus shim's "time reversal" line says so. In the tt runs the
       gaps reached 36.5 ns, and no input fell inside one.
     - medium
     - The channel bench reads every gap from the log and fails if a COMP crossing or a host edge falls inside
       it. Host edges sit at least 149 ns before a rising edge.
     - the channel bench at every corner (``logic_ahead_rising``, ``logic_ahead_falling``)
   * - 34
     - The bench's CLK is now a digital source with ideal edges that feeds the logic straight, where the
       specification asks that benches feed clocks through a real source impedance with real edges.
     - medium
     - Kept, and recorded here. CLK feeds only the logic and its clock tree, which the flow builds and times;
       the analog block that takes a clock (the comparator) gets it from the logic's gate through a kit clock
       buffer with real edges. An analog CLK with its kit buffers cost about 46 time points a period and
       would undo most of the saving. The clock tree's current is in the flow's logic power.
     - ``comparator`` at every corner, ``flow`` (power)
   * - 35
     - Yosys maps each clock gate to a latch and an AND gate, which the clock tree may skew into a runt pulse on
       ``cmp_clk`` when the enable rises. By case analysis the runt comes before an edge whose COMP is not read.
     - medium
     - Not mended. Instantiating the kit's gate cell failed in the flow's SystemVerilog front end, which does not
       see Liberty cells as modules. The SDC times COMP from the falling clock edge.
     - ``flow`` (slack, gate-level logic bench)
   * - 36
     - The plan's port table and a bench comment still said that the code loads on the DAC_LOAD edge and that
       one reset edge without a load clears it; the model's DAC schedule took the code at once.
     - low
     - The datasheet's port table gives the two-edge latency, and the model's logic follows the synchronizer.
     - the model's tests, doc/datasheet.md
   * - 37
     - Every unit steered through nfet_01v8 switches with VDD on the gate, so a source unit's switch had about
       50 mV of overdrive at ss_cold. With WE and DUMP at VCM + 0.1 V the five source units lost 13.5 nA and
       the reference source half its current.
     - high
     - The source units and the reference source steer through pfet_01v8 switches with half-width PMOS dummies
       on the opposite phase. The switch's source is the cascode's drain, which rises until the switch passes
       the unit, so its drive does not depend on where WE and DUMP sit. The sink side keeps its NMOS switches.
     - ``headroom`` rows at every corner (WE and DUMP together, apart and alone at VCM +-0.15 V), and ``charge``
       with the DAC extracted
   * - 38
     - Thirty mismatch samples at tt gave 3 sigma of 11.52 nA on the five source units, 3.14 nA on the five
       sink units, 3.38 % on the reference source and 1.09 % on the reference sink, so a typical die met the
       residual and a population did not.
     - high
     - Each 80 nA unit is one long stack (eight nfet_01v8 gates of 1/20, or ten pfet_01v8_lvt gates of 3/20),
       the NMOS mirror and the PMOS diode that set the source side hold 20 units each, and the references are
       two units and a half unit. The array was redrawn in the same common-centroid order.
     - the four ``mismatch`` rows in CI (30 samples at tt, DAC extracted), and ``make mismatch-corners`` at
       ss_cold and ff_hot (the note on DAC unit mismatch)
   * - 39
     - With the bias late, WE rose to 1.37 V with the supply and was still 0.22 V above VCM when reset ended,
       and conversions 4 and 5 read OVERRANGE. With IBIAS from the start it was still 4 to 6.2 mV above VCM.
     - medium
     - In reset WE is tied to VCM by a switch of its own, VCM is held by a 4.5 kOhm reset divider, and the OTA
       sits in unity feedback through a small regular-threshold switch, so WE no longer follows the OTA's
       output while the bias comes up (the note on WE held at VCM).
     - ``reset_we_settle`` and ``reset_leakage`` at every corner (``startup_reset``), with the late bias printed
       as ``reset_we_settle_late_us``
   * - 40
     - With reset released, leakage at 70 C pulled VCM 334 mV below the divider's tap at ff_hot.
     - low
     - Every junction on VCM sits in a well tied to the tap, and WE's reset switch ends at the tap.
     - ``vcm_level`` rows
