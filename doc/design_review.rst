Design review
=============

The plan was reviewed twice before any circuit existed, by reviewers who had only the requirements and the plan. Each finding below was worked through by hand or with a small numeric model, and the plan was changed as its fix says. The last column names the testbench or run that covers the case, and what it gave on the schematic in the first ``signoff run`` of the whole regulator.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At tt, 50 uA and 5 mA, the mirror-loaded EA output is about 1 Mohm with 0.1 to 0.3 pF, a third slow node. With Cc1 and a second Miller capacitor into the mirror diode, the numeric models gave closed-loop poles in the right half plane near 2 MHz.
     - high
     - No second Miller capacitor. The shunt branch (Cs in series with the biased diode M9) sets the EA gain to gm2/gm9 (1.9) near crossover.
     - ``loop`` at five loads and two breaks at every corner (worst 46.1 deg). ``inner_step`` holds the EA input and steps the load, own row ``inner_loop_overshoot`` (worst 9.0 %). The loop model (command bench ``model``, extracted core) puts every closed-loop pole in the left half plane at every corner, the largest real part at -191 kHz (ss_hot, 50 uA), and the inner loop alone, EA input held, at -20 Hz or lower. Its margins agree with ``loop`` within 1.1 deg (design note on the loop model).
   * - DR2
     - At ss_hot, 5 mA and 10 kHz, PSRR equals the loop gain because Cc1 ties the gate to the output. A single-integrator loop crossing at 2 MHz or less has at most 43 dB there.
     - high
     - Cs keeps most of the EA gain up to a few kHz, so the loop gain at 10 kHz stays high.
     - ``psrr`` at every corner, 2.7 and 3.6 V (worst 60.0 dB at ss_hot). ``loop`` prints ``gain_10k_db`` for each load (60.1 dB at ss_hot, 5 mA).
   * - DR3
     - At ss_cold, 50 uA, Rf2 Cf2 is up to 1.60 times its typical value, so a zero placed at 0.4 to 0.7 of the typical crossover puts p_f below the crossover at ss_cold.
     - high
     - Cf2 (8 pF) places z_f at 1.1 times the typical crossover. The hot corners reach 45 degrees without the doublet's lead.
     - ``loop`` prints ``pf_over_crossover`` for each load (1.58 at ss_cold, 50 uA). The model's sweep of the RC factor from 0.54 to 1.60 (``doublet_sweep``, tested in ``tests/test_model.py``, and run by ``make records`` on the extracted core): at tt, 50 uA, the worst margin is 52.8, 58.3 and 54.9 deg and p_f over the crossover 8.0, 4.0 and 2.2. ``make crossings`` covers the real spread, the factor on top of each corner's own passives.
   * - DR4
     - Start-up with VREF present from t = 0. M6 pulls the gate low and the output follows the supply, and an 8 uA M7 needs about 0.7 us to lift the gate through Cc1, for a peak of 1.44 to 1.7 V. A bench that ramps VREF with the supply cannot show it.
     - high
     - M7 carries 20 uA. ``startup`` runs three orders (VREF and IBIAS from t = 0, both rising with the supply, VREF 15 us late), and the bias sink has real compliance.
     - ``startup`` at every corner, 50 uA and 5 mA, three orders (worst peak 1.335 V at ff_hot).
   * - DR5
     - At ss_cold, 50 uA, the divider is 43.6 kohm and the pass device carries only 77.5 uA. ss_hot has the lowest light-load output pole. The plan had named ff_hot as the light-load case.
     - medium
     - The light-load loop is judged at ss_hot, ss_cold and ff_cold. No bleeder was needed, because the pass device was widened to 800 um for light-load gm (design note on the ss_hot undershoot).
     - ``loop`` at 50 uA at every corner (outer loop 52.7 deg at ss_hot, 53.4 at ss_cold, 55.9 at ff_cold).
   * - DR6
     - At ss_cold, 50 uA, gm/ID rises cold and a resistor-set EA gain would rise with the rhigh coefficient, so the crossover would double and the margin fall to about 30 degrees.
     - medium
     - The EA mid-band gain is the ratio gm2/gm9, so the crossover follows the transconductances over temperature.
     - ``loop`` prints ``crossover_khz`` for each load (0.65 MHz at ss_hot to 1.06 MHz at ss_cold, at 50 uA). The model prints its crossover at every corner beside the transistors' (0.63 MHz at ss_hot to 1.11 MHz at ff_cold at 50 uA, extracted).
   * - DR7
     - At ss_hot, a step from 50 uA to 5 mA in 1 us into 220 pF undershoots by 173 to 213 mV if the crossover falls to 0.4 to 0.6 MHz.
     - medium
     - As DR6. The first cut still undershot by 201.7 mV at ss_hot and was mended by the wider pass device.
     - ``load_step`` at every corner (worst 160.2 mV at ss_hot).
   * - DR8
     - With no IBIAS while the supply ramps, M7 and M8 are off and the output follows the supply about 0.8 V below it.
     - medium
     - None in the first circuit. The gate hold of DR13 fixed it later.
     - ``startup_nobias``, own row ``startup_no_bias``, a listed miss (2.73 V at ff_hot).
   * - DR9
     - rhigh mismatch at the PCell's 0.5 um width gives about 106 mV of 3 sigma at the output, against 18 mV shared with the EA offset.
     - low
     - Every divider unit is 5 um by 9 um (45 um2).
     - ``dc`` with 20 samples at every corner and both supplies (1.1915 to 1.2110 V, sigma 6.2 mV).
   * - DR10
     - CI would take about 100 CPU-minutes if a ``dc`` run took 10 s, and a fault aimed at ``vout_accuracy`` would double it.
     - low
     - ``dc`` takes operating points only, and planted faults aim at short benches.
     - The whole ``signoff run`` took 28 s on 8 cores, and ``.ci/run`` 53 s from a clean clone, which it prints. Later wall times, with the drawn core, the model and three faults, are in the README. Both circuit faults aim at ``phase_margin`` (``loop``, AC only).
   * - R2.1
     - At 5 mA, a break at the pass gate reads the Miller loop too (T = M(1 + L)). With an unwanted EA pole at 0.5 MHz the outer loop has only 32 degrees, yet the reading is near 90 degrees at a much higher crossover, so ``phase_margin`` passes.
     - high
     - ``loop`` breaks at the pass drain, which every loop crosses, and between the output and the divider, which only the outer loop crosses. Both margins are printed as ``pm_deg``, and the crossover, ``pf_over_crossover`` and the 10 kHz gain come from the outer loop.
     - ``loop`` at every corner and load. At tt and 5 mA the every-loop break crosses at 14 MHz with 87 deg, the outer loop at 1.26 MHz with 93 deg. The worst every-loop margin is 46.1 deg, the worst outer margin 52.7 deg. The planted fault ``shunt_diode_swapped`` (M9 with w and l exchanged) shows the case itself: at 5 mA the every-loop break still reads 85 to 91 deg while the outer loop falls to 35 to 57 deg, and ``phase_margin`` fails.

Review of the first circuit
---------------------------

The landed first circuit was reviewed once more, with the project's benches run at the five corners, at the crossings of the ranges, with capacitance added at the slow nodes and at loads below 50 uA. Each fix below was made on the schematic before anything was drawn. The last column gives the schematic figure, then the figure with the error amplifier, the gain stage and the divider extracted. The five-corner figures come from ``signoff sim signoff/ldo.toml BENCH --schematic`` and from the ``signoff run signoff/ldo.toml`` of ``.ci/run``, and the crossings from ``make crossings`` (see the notes on the runs outside CI).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - At 50 uA the every-loop margin was 44.9 deg with ff transistors and worst-case passives at -40 C and 2.7 V, and fell by about 0.8 deg for each 100 fF at the EA output.
     - high
     - Rz, a 2 kohm rppd bar in series with Cc1. Cc1 20 pF alone gave 48.7 deg (design note on the light-load margin).
     - ``loop`` at the crossings with 100 fF added at EAOUT and FB (``--at cextra=100f``): 54.9 deg worst on the schematic, loop gain at 10 kHz at ss_hot 59.9 dB. ``phase_margin``: 54.7 deg on the schematic, 53.3 deg extracted (ff_hot, outer loop, 50 uA); crossings 52.6 and 53.3 deg.
   * - DR12
     - p_f over the outer crossover was 1.0013 at ss_cold, 5 mA, and 0.928 with ff transistors and worst-case passives cold.
     - high
     - Cf2 from 8 pF to 6 pF. With Rz alone the ratio fell to 0.81.
     - Own row ``doublet_above_crossover`` (at least 1, every load): 1.415 on the schematic, 1.426 extracted (ss_cold). Crossings: 1.274 and 1.289 (ffw_cold_lo, 5 mA), 1.288 on the schematic with 100 fF added.
   * - DR13
     - With no bias current the output reached 2.08 to 2.73 V, and 1.48 to 2.50 V with the bias arriving 5 us after the supply ramp.
     - high
     - Gate hold in ``ldo_gain``: M13 pulls the gate to VIN while HOLD_N is low, M12A/M12B pull HOLD_N low, and M11 lifts it once the bias flows (design note on the output without bias current).
     - Own row ``startup_no_bias`` met: 0.615 V on the schematic and extracted alike, 0.645 V at the crossings. ``startup`` order 4 (bias from 15 to 16 us): 1.301 V on the schematic, 1.314 V extracted. ``startup_peak`` over all orders: 1.336 and 1.351 V.
   * - DR14
     - Loads below 50 uA were never simulated, and the margin fell to about 34 deg at 1 nA.
     - medium
     - None in the circuit, since the specification starts at 50 uA. No bleeder, because it would cost the always-on domain its quiescent current.
     - ``make minload`` at 0, 10 and 25 uA at every corner and crossing: 35.4, 41.2 and 47.7 deg at worst, extracted (notes on the runs outside CI). ``make records`` gives the model's margin from no load to 5 mA at every corner (35.4 deg at worst, ss_hot, no load). The datasheet states the minimum load with these figures.
   * - DR15
     - At ff_hot, 2.7 V, 50 uA the gain-stage load M7 sat at the edge of triode and the stage's gain fell from about 230 to 26.
     - medium
     - A wider mirror unit (M1 16 um by 4 um for 2 uA) and M7 as ten such units (design note on the headroom of the gain-stage load).
     - Own row ``gain_stage_gain_light`` on the drawn gain stage at ff_hot, output 0.437 V under VIN: 48.2 dB extracted (gain 257). ``gain_stage_gain`` at every corner: 50.2 dB at worst. M7 at ff_hot on the schematic: vds 0.437 V, vdsat 0.207 V.

The review also listed figures beyond the rows, which are not faults: the undershoot with 100 ns load edges, the output during a 2.7 to 3.6 V line step in 1 us, and PSRR at 1 kHz, 100 kHz and 1 MHz. The benches ``load_step_fast`` and ``line_step`` and the ``psrr`` bench of CI give them on the extracted core, and the datasheet states them (undershoot 260 to 433 mV, line-step excursion up to 207 mV at ss_hot and 50 uA, PSRR 87 to 91 dB at 1 kHz, 21 to 30 dB at 100 kHz and 2.5 to 5.0 dB at 1 MHz).

Review of the drawn core and of the power-down plan
---------------------------------------------------

The drawn core was reviewed with fast supply edges, the bias current's spread and the load release, and the plan for the power-down was reviewed before ``ldo_enable`` existed. Findings DR18 and DR24 concern the current limit and are answered in the last table. DR20 was answered when the whole macro was drawn, and its row gives the run of that state. Every other figure below comes from the ``signoff run signoff/ldo.toml`` of ``.ci/run`` that landed the power-down, before the slope detector, the EN filter and the current limit (the next section gives ``fast_ramp_peak``, ``dip_recovery_peak`` and ``ready_fall`` after them), on the extracted core (``ldo_ea``, ``ldo_gain`` and ``ldo_divider`` extracted, the other blocks and ``ldo_enable`` as schematics), at the five corners, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR16
     - With bias and VREF present, a 1 us supply ramp lifted the output to 1.46 to 2.02 V at the hot corners and crossings, and the return from a 20 us dip to 2.0 V with 1 us edges to 1.45 to 1.67 V. In the ramp the loop is saturated and cannot reverse before the output overshoots; on the return from the dip M7 lifts the gate more slowly than VIN rises.
     - high
     - The dip: M7's gate lags PBIAS through 100 kohm and 1 pF, so M7 lifts the gate with several times its bias during a fast edge and draws nothing more in regulation (design note on the supply dip). The ramp: the gate hold of ``ldo_enable`` keeps the pass gate at VIN until the wake-up delay has run out, and the soft-start then lifts the output from zero (design note on the power-down).
     - Own rows ``fast_ramp_peak`` (``fast_ramp``, EN tied to VIN, 2.7 and 3.6 V, 50 uA and 5 mA): 1.20076 V at worst (ss_cold), within a millivolt of the regulated output, against 1.70 V (tt) and 1.88 V (ff_hot) before. ``dip_recovery_peak`` (``supply_dip``, from 3.3 and 3.6 V): 1.326 V at worst (ff_hot, 3.6 V), against 1.606 V at tt before.
   * - DR17
     - The bias current was stated as 2 uA with no tolerance. At 2.6 uA p_f over the crossover fell to 1.009 with ff transistors and worst-case passives cold.
     - medium
     - Every bench takes the bias current as the parameter ``ibias``. Cf2 went from 6 pF to 5 pF, which moves z_f and p_f up by a fifth, after 6 pF gave 1.124 at ss_cold and 2.5 uA (design note on the bias-current tolerance). The datasheet states 1.5 to 2.5 uA.
     - ``make bias_range``: ``loop``, ``load_step``, ``startup``, ``limit`` and ``limit_step`` at 1.5 and 2.5 uA at every corner (notes on the runs outside CI). With the slope detector, the EN filter and the current limit in place: p_f over the crossover at least 1.597 (ss_cold, 2.5 uA), worst margin 50.15 deg (ff_hot, 2.5 uA), worst undershoot 170.0 mV and settling 4.05 us (ss_hot, 1.5 uA), start-up peak 1.332 V (ff_hot, 2.5 uA). Every binding row is met at both ends.
   * - DR19
     - The datasheet gave the load release only for 100 ns edges.
     - low
     - ``load_step`` prints the overshoot on release, and the datasheet gives it beside the undershoot.
     - ``load_step``, ``overshoot_mv``: 70.2 mV (ff_cold) to 139.4 mV (ss_hot) for a release from 5 mA to 50 uA in 1 us. No row judges it.
   * - DR20
     - The EA and gain-stage benches carried their own copy of the bias diode M1, kept equal to ``ldo_bias`` by hand, and the three layout scripts each had their own layer table and rectangle, via and label helpers.
     - low
     - ``ldo_bias`` is drawn, and the EA and gain-stage benches take it as a cell. ``layout/draw.py`` holds the layer numbers and the via, pin and placement helpers, and every block script, the top level, the rule script and the picture script take them from there.
     - ``signoff/ldo_ea.toml`` and ``signoff/ldo_gain.toml`` list ``ldo_bias`` with its layout, and their rows hold (SIGNOFF PASS for both in the run of ``.ci/run``). ``duplicates`` finds no copy of the layer table.
   * - DR21
     - Shutdown entered from regulation at 5 mA: with the bias cut, EAOUT floats on Cs and M6 keeps sinking microamperes from VIN through the held gate for tens of microseconds.
     - high
     - MEA ties EAOUT to VSS while the hold is on, so M6 is off; MBC lifts the bias line to VIN, which turns every mirror off; MCBR ties the READY comparator's output node down, since its tail is cut too.
     - Own row ``shutdown_current`` (``shutdown``, entered from regulation at 5 mA, read 100 us after EN falls, with the bias sink held and cut, 2.7 and 3.6 V): 0.082 uA at worst (ff_hot, 3.6 V), of which the pass device's leakage is 94 % (datasheet bench ``pass_leakage``).
   * - DR22
     - EN low, VIN ramped to 3.6 V in 1 us: Cc1 couples the ramp into the output, and below about 0.7 V of VIN the logic cannot drive the discharge gate.
     - high
     - HOLD has 150 fF to VIN, so the hold and the discharge act from the first volt of the ramp; MDIS (16 um by 0.5 um) sinks Cc1 dVIN/dt and empties 200 pF within 1 us; MGH (32 um by 0.5 um) ties the gate to VIN ahead of the pass device's onset.
     - Own rows ``off_during_ramp`` (10 us ramp): 0.093 V at worst (ss_hot), limit 0.1 V. ``off_during_fast_ramp`` (1 us ramp): 0.094 V at worst (ss_hot), limit 0.2 V. Both in ``off_ramp``.
   * - DR23
     - With EN tied to VIN and the specification's 10 us ramp, a slow soft-start would pass its own row and fail ``startup_settling``, also at 1.5 uA of bias.
     - medium
     - The soft-start charges 4 pF with 0.25 uA (a copy of the bias current) and reaches VREF about 8 us after the hold lets go, 10.7 us at 1.5 uA; READY is timed from its end. With 5 pF, ``make bias_range`` found 1.32 % at 30 us at ss_hot and 1.5 uA (design note on the power-down).
     - ``startup_settling``: 0.0002 % at 30 us at worst; ``wakeup_settling``: 18.9 us at worst (ss_hot), limit 25 us; ``ready_delay``: 21.0 us at worst (ss_hot), limit 30 us. At 1.5 and 2.5 uA (``make bias_range``): 0.0039 % at worst (ss_hot, 1.5 uA); ``wakeup`` at 1.5 and 2.5 uA: settling 24.2 us and READY 26.9 us at worst (ss_hot, 1.5 uA).
   * - DR25
     - Fast edges: M7 lifts the gate at 1.25 V/us against the supply's 1.6 V/us, a capacitor from VIN to the gate does not help, and a gate hold released from EN would let a ramp through.
     - high
     - The hold is released from the wake-up delay, 7.2 to 7.7 us after EN at tt, not from EN itself; the edge pull-up of M7 through its lagging gate mends the dip.
     - As DR16: ``fast_ramp_peak`` 1.20076 V and ``dip_recovery_peak`` 1.326 V at worst. ``mode_change_peak`` (EN low for 2 us at 5 mA, and EN falling 10 us into a wake-up and rising 2 us later): 1.20076 V at worst (ss_cold).


Review of the power-down and of the plan after it
-------------------------------------------------

The landed power-down was run at the five corners and at the crossings of passives against transistors on the extracted core, and the plan for its fixes and for the current limit was reviewed once more before any of them was built. Findings DR18 and DR24 come from the earlier review and are answered by the current limit. Every figure below comes from the ``signoff run signoff/ldo.toml`` of ``.ci/run`` on the extracted core, at the five corners and at 2.7 and 3.6 V where the row has a supply, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR18
     - With the output shorted through 1 ohm, the regulator delivered 67 to 224 mA (ff_cold, 3.6 V), up to 45 times the rated load.
     - medium
     - ``ldo_limit``: one 0.8 um sense finger MS at the pass gate and source, a threshold of twelve copies of 1 uA from the bias line, and the excess sunk from the EA output, so that M7 lifts the pass gate (design note on the current limit).
     - Own rows ``short_current`` 14.52 mA at worst (ss_hot, 3.6 V), limit 20 mA, ``short_recovery_peak`` 1.276 V at worst (ff_hot), limit 1.4 V and ``limit_step_settling`` 1.47 us at worst (ff_cold), limit 10 us (``limit`` and ``limit_step``). The planted fault ``sense_device_doubled`` (MS with two fingers) must fail ``limit_onset``. At 1.5 and 2.5 uA of bias (``make bias_range``) the short current is at most 18.15 mA and the onset at least 7.63 mA.
   * - DR24
     - A sense device of one pass finger with its reference to VSS would draw about 290 uA at every load, against about 40 uA of ground-current room.
     - high
     - MS is 1/1000 of the pass width by drawing (1:800 to 1:900 by current, since the narrow finger carries more per width), and the reference is 1 uA, so the limit draws about 7 uA at 5 mA.
     - Own row ``limit_standing_current`` 7.29 uA at worst (ff_cold, 3.6 V), limit 10 uA; ``ground_current`` 89.9 uA at tt with the line-transient fix and the EN filter as well (78.6 uA before); ``limit_onset`` 10.18 mA at worst (ff_cold, 2.7 V), limit 7.5 mA, at every corner and supply end.
   * - DR26
     - VIN from 2.7 to 3.6 V in 1 us at 50 uA dipped the output by 272 mV at ss_cold. The lagging gate of M7 (100 kohm of rhigh and 1 pF) over-drove the pass gate on every rising edge, by an amount that followed the resistor's corner.
     - high
     - M7 mirrors the diode M18, which carries a 2 uA copy of the bias current plus Cd dVIN/dt. With Cd at 1.45 pF and M7 ten times M18, the pull-up follows the supply's slope by about 14.5 pF dVIN/dt on both edges, and Cd and Cc1 are both MIM (design note on the line transient).
     - Own row ``line_transient`` (``line_step``, each edge, 50 uA and 5 mA) 97.4 mV at worst (ss_hot, 50 uA, falling edge; 96.8 mV on the rising edge), limit 150 mV. ``signoff sim sweeps/crossings.toml line_step``: at most 95.5 mV (fs_hot). ``dip_recovery_peak`` 1.314 V at worst (ss_hot, 3.6 V) and ``fast_ramp_peak`` 1.2007 V at worst (ss_cold).
   * - DR27
     - Only the receiver's speed filtered EN. The pulse that turned the regulator off spread from 150 ns (ff_cold) to 1 us (ss_hot), and at ff_cold a 150 ns pulse dipped the output by 26 mV with READY high.
     - medium
     - A fast receiver, then a filter in which a 0.25 uA copy of the bias current charges 180 fF until a comparator against VREF sets the shutdown latch SD. SD alone cuts the bias, starts the hold and pulls READY low (design note on the EN filter).
     - Own rows ``en_glitch`` 0.0025 % at worst (ff_cold, 3.6 V), limit 1 % and ``en_glitch_ready`` 0.99995 of the supply at worst (ff_cold, 2.7 V), limit 0.5 (EN low for 200 ns, 50 uA and 5 mA). The datasheet bench ``en_pulse`` gives the widths that are ignored and obeyed at each corner and bias (datasheet). One width gave a partial response, READY low and a 24 mV dip with no full off (562 ns, ff_cold, 1.5 uA of bias); it stands on the pending list.
   * - DR28
     - With VIN at 0 V and VOUT held at 1.2 V, 15.8 to 27.9 mA flows back into VOUT through the pass device.
     - medium
     - Reverse blocking is a mode of its own after the macro: the pass device's bulk switched to the higher of VIN and VOUT, and its gate pulled to VOUT.
     - Built after the macro, in ``ldo_reverse``. The figures are in the last table, under DR28 measured again.
   * - DR29
     - A slope pull-up with no standing current waits for its own threshold on the return from a dip (0.8 to 0.9 us of the 1 us edge cold), and the dip's overshoot comes back.
     - high
     - The detector is biased by the 2 uA copy through M18, so it answers from the first millivolt and its node recovers within microseconds of a dip.
     - ``dip_recovery_peak`` (``supply_dip``, from 3.3 and 3.6 V) 1.314 V at worst (ss_hot, 3.6 V); 1.333 V at 1.5 uA of bias (ss_hot), from a run with an earlier size of M15 (design note on the line transient).
   * - DR30
     - A pull-up that acts on rising edges only leaves the falling edge to the loop, 120 to 190 mV at the output at ss.
     - medium
     - The detector takes Cd dVIN/dt off M18 on a falling edge, so M7 gives up the gate's share by itself. M17 sinks 2 uA, more than the 1.3 uA that Cd needs on a 0.9 V/us fall.
     - ``line_transient`` judges each edge on its own. The falling edge gives 97.4 mV at worst (ss_hot, 50 uA), against 204 mV at ss_hot on the rising edge before the change.
   * - DR31
     - A bias-timed filter in series with the old receiver (0.5 us at ss) would have taken ``ready_fall`` to 1.0 to 1.2 us.
     - medium
     - The receiver is fast (32 to 108 ns) and the filter trips on VREF, not on a threshold. Filter 330 ns at ff with bcs passives and 2.5 uA; EN to READY low 0.65 us at ss with wcs passives and 2 uA, 0.81 us at 1.5 uA (scratch runs of the ``en_glitch`` circuit, design note on the EN filter).
     - ``ready_fall`` 0.65 us at worst (ss_hot, 2.7 V), limit 1 us; ``en_glitch`` as DR27; ``en_pulse`` at 1.5, 2 and 2.5 uA and at the crossings (datasheet).

The planted fault ``soft_start_cap_shorted`` (the soft-start capacitor with both plates on SS) must fail ``ready_error``: in a run of ``wakeup`` at tt and ff_cold on the extracted core, with the patch applied to a copy, READY rose about 6 us after EN with the output 43 to 97 % short of its value.

The planted fault ``sense_device_doubled`` (the sense device MS with two fingers) must fail ``limit_onset``: in the faults check of the CI run it read 5.09 mA (ff_cold, 3.6 V) against the 7.5 mA limit.


Review of the macro and of the plan for its protections
-------------------------------------------------------

The landed macro, with every block drawn, was run at the five corners and six crossings on the extracted leaves, and the benches of the modes at the twelve crossings. Every binding row held. The review found the reverse current again, now with the drawn pass device (DR28), a READY that ignores the output (DR32) and an off-state that loses its race with the pass device at three crossings (DR34). A review of the plan for their fixes found four ways in which the fixes could fail (DR35 to DR38). DR33 (supply edges of 100 ns) and DR39 (the limit under mismatch) are not answered yet and stand on the pending list. The CI run of this design (``.ci/run`` at commit 93dc28e) had not finished when this table was written. Each figure below therefore names its view. The schematic figures come from scratch runs of ``signoff sim signoff/ldo.toml BENCH --schematic`` at the five corners, at 2.7 and 3.6 V where the row has a supply, made before the last bench changes (the supply ramp of the READY benches and the operating points of ``dc`` and ``shutdown``). The extracted figures of ``load_step``, ``line_step``, ``shutdown`` and ``wakeup`` come from the part of that CI run that had finished, on the extracted leaves, and the block rows from the blocks' own configurations in the same run, which all ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR28, measured again
     - With VIN at 0 V through an ideal source, EN low and VOUT held at 1.2 V, 65 to 105 mA flowed into VOUT through the drawn pass device's drain-to-well diode, the PMOS pull-ups on GATE, the discharge device and the divider.
     - high
     - ``ldo_reverse``: a comparator powered from the well node VB raises a reverse flag once VOUT comes within 25 to 49 mV of VIN (extracted block), with 21 to 33 mV of hysteresis. The flag moves VB, the well of the pass device and of every PMOS that meets GATE or VOUT, from VIN to VOUT, pulls GATE to VOUT, opens the local rail of the gate's pull-ups, turns the discharge off and opens the feet of both dividers (design note on the reverse comparator).
     - Own row ``reverse_current`` (VIN 0 to 1.0 V in 0.1 V steps, EN low and tied to VIN, bias and VREF present and absent, every corner): at most 0.98 uA (ff_hot, schematic), limit 10 uA. The block's own rows ``reverse_trip`` and ``reverse_hysteresis`` (``signoff run signoff/ldo_reverse.toml``). The planted fault ``reverse_flag_forward`` (MCB's source on VSS, so the flag stays forward) must fail ``reverse_current``.
   * - DR32
     - With the output shorted through 1 ohm from 10 us before EN rises, READY rose on time with the output at 13 to 15 mV, and a short in regulation left READY high.
     - high
     - ``ldo_ready``: a divider of its own (13 units of 76.5 kohm in rhigh, tap at 6/13) against VREF, with a deglitch timed by the bias current that delays only the fall. PG joins the READY driver of ``ldo_enable`` at the top of its PMOS stack and through an NMOS to VSS (design note on the READY comparator).
     - Own rows ``ready_short``, at most 0.69 % of VIN (ss_hot, 2.7 V), limit 10 %, and ``ready_short_fall``, at most 6.90 us (ss_hot, 2.7 V), limit 20 us, both on the schematic at ss_hot, ff_cold and tt. ``ready_load_step``, at least 99.95 % of VIN (ss_hot, extracted), limit 50 %.
   * - DR34
     - ``off_during_ramp`` gave 0.108 V at ss with bcs passives, hot, and 0.121 to 0.122 V at sf, against 0.1 V. At slow NMOS the enable block's logic is not up between 0.6 and 0.9 V of VIN, and the gate lags VIN while the fast-PMOS pass device conducts.
     - high
     - XMGH (256 um) pulls the gate to the local rail while HOLDB, held low by 25 um of MIM, is low, so the hold acts from the first few hundred millivolts whatever the NMOS corner. The discharge has a strong path while the output is below about 0.6 V, whose enable follows HOLD through 25 um of MIM (design note on the off-state ramp).
     - ``off_during_ramp`` at most 0.079 V (ss_hot), limit 0.1 V, and ``off_during_fast_ramp`` at most 0.086 V, limit 0.2 V, on the extracted leaves with the enable block as now drawn (``signoff sim signoff/ldo.toml off_ramp``); 0.079 V and 0.085 V on the schematic. At the twelve crossings: not run on the drawn design. Scratch runs on the schematic at sf_hot, sf_cold and ss with bcs passives, hot, gave at most 0.085 V on the 10 us ramp and 0.094 V on the 1 us ramp (design note on the off-state ramp).
   * - DR35
     - With VIN at 1.0 V and EN low, the discharge device (W/L 64) would sink 0.3 to 0.8 mA from a held output, a divider foot closed at 1.0 V would add 40 uA, and in a handover the discharge would pull a backup behind 10 ohm down to about 0.96 V.
     - high
     - The reverse flag turns the discharge and both divider feet off. The discharge is a current-limited path (XMDL, 90 to 145 uA at 1.2 V at tt) plus a strong path enabled only below about 0.6 V. The divider's foot switch is 100 um.
     - ``reverse_current`` as DR28. Own row ``handover`` (a 1.2 V source behind 10 ohm at 50 uA, VIN from 0 to 3.3 V in 10 us, 50 us, and back to 0 in 10 us, EN tied to VIN): 1.1980 to 1.2034 V on the schematic, limit 1.14 to 1.26 V. ``discharge_time`` at most 2.97 us (ss_hot, 2.7 V, extracted), limit 10 us, with no value at ff_cold, 3.6 V, where the bench stopped in the partial CI run.
   * - DR36
     - PMOS pull-ups from VIN onto GATE conduct through their channels in reverse, about 1 mA from VB into VIN, even with their wells on VB.
     - high
     - M7, M18, M13, the gate hold XMGH and the new PMOS hold hang from the local rail RAIL, which XMRL (64 um) joins to VIN while the flag is forward. M18 shares the rail with M7, so the rail's drop does not move M7's current (design note on the gain stage on the reverse-blocking rail).
     - ``reverse_current`` as DR28; ``off_during_ramp`` as DR34; ``line_transient`` at most 96.3 mV (ss_hot, extracted), limit 150 mV; ``dip_recovery_peak`` at most 1.305 V (ss_hot, 3.6 V, schematic), limit 1.4 V.
   * - DR37
     - A cross-coupled well selector leaves VB floating while VIN is within a threshold of VOUT, where every pull to VB that VIN gates is off and the pass device conducts 0.1 to 0.4 mA backwards.
     - high
     - A comparator of VOUT against VIN powered from VB, with hysteresis, in place of the cross-coupled pair, as DR28.
     - ``reverse_current`` swept from VIN 0 to 1.0 V in 0.1 V steps, as DR28.
   * - DR38
     - The 7 + 5 divider has no tap between 85 and 95 %, and a deglitch on both edges would take ``ready_delay`` over 30 us at ss with 1.5 uA.
     - medium
     - READY's own divider trips at 90.3 % by ratio. The deglitch acts on the fall only.
     - Own row ``ready_threshold`` (output pulled through 10 ohm to 70 % and back): 89.07 to 90.78 % of the settled output on the schematic, limit 85 to 95 %. The block's row ``ready_threshold`` with 20 mismatch samples at every corner, 89.88 to 91.59 % (``signoff run signoff/ldo_ready.toml``). ``ready_delay`` at most 21.6 us (ss_hot, 3.6 V, extracted), limit 30 us.
