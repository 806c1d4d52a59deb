# bog-zero-ldo

bog-zero-ldo is a capacitor-less 1.2 V linear regulator for an always-on domain, on the sg13_hv devices of IHP SG13G2. It runs from 2.7 to 3.6 V, delivers 50 uA to 5 mA, and carries its whole 200 pF output capacitor on chip, from -40 to 125 C. The loop is a PMOS-input error amplifier, a common-source gain stage and a PMOS pass device, closed through a rhigh divider whose upper resistor is bypassed by Cf2. Cc1 with its nulling resistor Rz across the pass device splits the poles. A shunt branch (Cs in series with the diode M9) at the error-amplifier output cuts its gain to gm2/gm9 near crossover, so only the gate and the output are slow there, and still leaves 60 dB or more of loop gain at 10 kHz for PSRR. The reference (0.5 V) and the 2 uA bias current come from the chip. While no bias current flows, a pull-up in the gain stage holds the pass gate at VIN, so the output stays low before the bias arrives. An enable block (`ldo_enable`) gives it a power-down: EN is a VIN-domain input that 1.2 V logic can drive, with a pull-down so that an open pin means off; in shutdown the bias line is cut, the pass gate is held at VIN and the output is discharged. On EN, a wake-up delay and a soft-start bring the output up with no overshoot, and READY, a push-pull output, rises at the end of the soft-start. With EN tied to VIN the same sequence runs as the supply rises from 0 V or from below EN's off threshold, so a 1 us supply ramp from there does not lift the output; a supply dip that leaves EN on runs no new wake-up (datasheet, power-down and wake-up). EN must stay low for a time set by a copy of the bias current before anything acts, so a short glitch on EN is ignored, and a latch then makes the off complete. The gain stage's load follows the supply's slope through a biased detector, so a 1 us line step moves the output by less than 100 mV. A current limit (`ldo_limit`) senses the pass current with a small device at the pass gate and pulls the error-amplifier output down above about 10 mA, which holds a shorted output to about 14 mA. A reverse comparator (`ldo_reverse`), powered from the well node VB, lets go of the output once VOUT comes within about 25 to 50 mV of VIN: it moves the pass device's well onto VOUT, pulls the gate to VOUT, parts the local rail that feeds the gate's pull-ups from VIN, opens the feet of both dividers and turns the output discharge off, so a backup supply on the output sees about a microampere while VIN is raised from 0 V. When VIN falls from regulation to 1.0 V with EN tied to VIN and the bias and VREF present, the backup holding the output supplies more than 10 uA, for milliseconds at ss_cold (datasheet, protections). READY is a power-good: `ldo_ready` compares a divider of its own with VREF and, after a deglitch timed by the bias current, takes READY low once the output falls below about 89 % of its value, while EN still takes it low at once. Every block is drawn by a short gdstk script, and `layout/ldo.py` joins them into the macro `ldo`, whose LEF `layout/lef.py` writes. Every bench of the sign-off simulates the extracted blocks (Magic's netlists, with each drawn transistor's fingers merged into one device by `layout/merge_fingers.py`), and the load step, the start-up and the wake-up also run on the whole extracted macro. A loop model in Python takes its parameters from simulations of these blocks at each corner and is compared with the transistors in every sign-off run. The datasheet is `doc/datasheet.md`.

```
                VIN
       +---------+---------------+-----------+------------+
       |         |               |           |            |
IBIAS -+ ldo_bias+--- bias line -+-----------+            |
       |  M1     |               |           |            |
       +---------+         +-----+-----+ +---+------+ +---+------+
                           |           | |          | |          |
VREF ----------------------+ + ldo_ea  +-+ ldo_gain +-+ ldo_pass +--+------- VOUT
                        +--+ -  Cs, M9 | |  M6, M7  | |  MP, Cc1 |  |
                        |  | M2B at SS | | slope M18| |  Rz      |  |
                        |  +--+----+---+ |  M13 hold| +----+-----+  |
                        |     |    |     +----+-----+      |GATE    |
                        |     |    |EAOUT     |   +--------+-----+  |
                        |     |    +----------|---+ ldo_limit:   |  |
                        |     |               |   | sense MS,    |  |
                        |     |               |   | bias copy MR |  |
                        |     |SS             |   +--------+-----+  |
                        |     |               |HOLD_N      |GATE    |
                        |  +--+---------------+------------+-----+  |
EN ---------------------|--+ ldo_enable: receiver, EN filter,    +--+
READY <-----------------|--+ latch, bias cut, delay, hold,       |  |
                        |  | soft-start, READY, discharge        |  |
                        |  +-------------------------------------+  |
                        |      FB    +---------------------+        |
                        +------------+ ldo_divider         +--------+
                                     | Rf2 || Cf2, Rf1     |        |
                                     | foot switch on FWD  |        |
                                     +---------------------+        |
                        +-------------------------------------+     |
          VB, RAIL, <---+ ldo_reverse: VOUT against VIN,      +-----+
          FWD, GATE     | powered from VB; pass well, gate    |     |
                        | rail and pull, discharge, feet      |     |
                        +-------------------------------------+     |
                        +-------------------------------------+     |
   PG to ldo_enable <---+ ldo_ready: own divider, comparator  +-----+
                        | against VREF, deglitch on the fall  |     |
                        +-------------------------------------+  +--+--------+
                                                                 | ldo_cout  |
                                                                 | 200 pF    |
                                                                 +-----------+
```

## Results

The reverse blocking, READY's output comparator and the off-state fixes are in. In the CI run at commit c0feb0c (clean clone, empty HOME, 8 cores) every block's configuration and the macro's ended SIGNOFF PASS, and the regulator's own configuration ended SIGNOFF PASS: its spec check met all 44 rows on the extracted leaves in 1842 s (the stretch row of 60 degrees is printed as missed and gates nothing). Each of its five planted faults failed its row (690 s). Every bench there simulates Magic's netlists with each drawn transistor's fingers merged into one device, which makes a time step of the extracted core cost about a third of what it did and ends the operating-point trap of the comparator's split device, with the same figures (design note on simulation time). The first two tables below come from the CI run of the design before the protections (commit 14b2ee1) and are kept for comparison; the table of the protections gives the newest figures, each with its view. On the macro extracted flat, the run at c0feb0c gave an undershoot of 153.1 mV and a settling of 3.41 us (ss_hot), a start-up peak of 1.314 V (ff_hot, 3.3 V) and a wake-up of 18.19 us (ss_hot, 3.6 V).

| Protection row | Limit | Worst | View and run |
|---|---|---|---|
| Current into a held output, VIN raised from 0 to 1.0 V (`reverse_current`) | at most 10 uA | 0.983 uA (ff_hot) | extracted leaves, CI run at c0feb0c |
| Output held by a backup through a supply cycle (`handover`) | 1.14 to 1.26 V | 1.1979 to 1.2050 V | extracted leaves, CI run at c0feb0c |
| Output at READY's fall and rise (`ready_threshold`) | 85 to 95 % | 88.88 to 90.97 % | extracted leaves, CI run at c0feb0c |
| READY while the output is shorted (`ready_short`) | at most 10 % of VIN | 0.294 % (ss_hot, 2.7 V) | extracted leaves, CI run at c0feb0c |
| READY low after a short in regulation (`ready_short_fall`) | at most 20 us | 7.247 us (ss_hot, 2.7 V) | extracted leaves, CI run at c0feb0c |
| Lowest READY through the load step (`ready_load_step`) | at least 50 % of VIN | 99.95 % (ss_hot, 2.7 V) | extracted leaves, CI run at c0feb0c |
| Output while off, 10 us supply ramp (`off_during_ramp`) | at most 0.1 V | 0.079 V (ss_hot, 3.6 V) | extracted leaves, CI run at c0feb0c |
| Output while off, 1 us supply ramp (`off_during_fast_ramp`) | at most 0.2 V | 0.086 V (ff_hot, 3.6 V) | extracted leaves, CI run at c0feb0c |
| Reverse trip of the block (`reverse_trip`) | 24.6 to 49.6 mV | 25.1 to 49.1 mV | extracted block, CI run at f6312fb |
| READY's rising threshold, block, 20 samples (`ready_threshold` of `ldo_ready`) | 88.5 to 93 % | 89.71 to 92.32 % | extracted block, CI run at f6312fb |

The headline figures below are those of the design before the protections, over the five corners of the specification on the extracted core (every block extracted, capacitance only), from the `signoff run signoff/ldo.toml` of `.ci/run` at commit 14b2ee1 with EN tied to VIN and 2 uA of bias:

| Parameter | Min | Typ (tt) | Max | Limit |
|---|---|---|---|---|
| Output, 50 uA and 5 mA, no mismatch | 1.20004 V | 1.20007 V | 1.20009 V | 1.164 to 1.236 V |
| Output with 20 mismatch samples, 2.7 and 3.6 V | 1.1927 V | | 1.2049 V | 1.164 to 1.236 V |
| Phase margin, 50 uA to 5 mA | 51.8 deg | 56.1 deg | | at least 45 deg |
| Undershoot, 50 uA to 5 mA in 1 us | 77.8 mV | 103.5 mV | 150.6 mV | at most 200 mV |
| PSRR at 10 kHz, 5 mA | 71.6 dB | 77.3 dB | 82.6 dB | at least 40 dB |
| Start-up peak, four bias orders | 1.207 V | 1.252 V | 1.311 V | at most 1.4 V |
| Ground current, EN pull-down and current limit included | | 89.9 uA | | at most 120 uA |
| Output noise at 100 kHz | 91.2 nV/rtHz | 120.1 nV/rtHz | 170.0 nV/rtHz | stretch, at most 200 |
| Line step, 2.7 to 3.6 V and back in 1 us, each edge | 57.2 mV | 72.6 mV | 94.7 mV | own row, at most 150 mV |
| Short-circuit current through 1 ohm | 13.19 mA | 13.85 mA | 14.50 mA | own row, at most 20 mA |
| Onset of the current limit | 10.17 mA | 10.70 mA | 11.17 mA | own row, at least 7.5 mA |
| Shutdown current | 0.0008 uA | 0.0010 uA | 0.073 uA | own row, at most 1 uA |
| Wake-up to within 1 % | 13.3 us | 15.5 us | 18.1 us | own row, at most 25 us |

For the design before the protections, the table below gives the worst figure of every row in three views, each over the five corners of the specification. The schematic column takes every block as its schematic (`signoff sim signoff/ldo.toml BENCH ... --schematic`, all row benches in one command, made before two later changes: the Via3 landings of the top level, which touch no schematic, and `rshunt` in the start-up bench, which moved no start-up peak of the extracted core by more than 0.1 mV). The leaf-extracted column is the `signoff run signoff/ldo.toml` of `.ci/run`, where every block is its extracted netlist (capacitance only), joined by plain nodes except in `loop` and `inner_step`, which add the estimated wire loads between blocks of `ldo_open`. The macro-extracted column is the `signoff run signoff/ldo_macro.toml` of `.ci/run`, on the whole macro extracted flat, for the four rows that configuration judges. The model row was not run on the schematic. The rows from `en_on_threshold` on are the project's own rows of the power-down, of fast supply edges, of the EN filter and of the current limit.

| Row | Limit | Schematic, worst | Leaf-extracted, worst | Macro-extracted, worst |
|---|---|---|---|---|
| Output at 50 uA and 5 mA, typical corner (`regulates_tt`) | 1.164 to 1.236 V | 1.2001 V (tt) | 1.2001 V (tt) | not run |
| Output at 50 uA and 5 mA, every corner (`regulates`) | 1.164 to 1.236 V | 1.2000 to 1.2001 V | 1.2000 to 1.2001 V | not run |
| Output over line, load and 20 mismatch samples (`vout_accuracy`) | 1.164 to 1.236 V | 1.1889 to 1.2126 V | 1.1927 to 1.2049 V | not run |
| Phase margin, 50 uA to 5 mA (`phase_margin`) | at least 45 deg | 54.8 deg (ff_hot) | 51.8 deg (ff_hot) | not run |
| Undershoot, 50 uA to 5 mA in 1 us (`undershoot`) | at most 200 mV | 148.7 mV (ss_hot) | 150.6 mV (ss_hot) | 151.9 mV (ss_hot) |
| Settling within 1 % (`load_settling`) | at most 5 us | 3.42 us (ss_hot) | 3.40 us (ss_hot) | 3.40 us (ss_hot) |
| PSRR at 10 kHz and 5 mA (`psrr`) | at least 40 dB | 70.5 dB (ss_hot, 3.6 V) | 71.6 dB (ss_hot, 3.6 V) | not run |
| Start-up peak, four orders (`startup_peak`) | at most 1.4 V | 1.298 V (ff_hot, 3.3 V) | 1.311 V (ff_hot, 3.3 V) | 1.315 V (ff_hot, 3.3 V) |
| Start-up error at 30 us (`startup_settling`) | at most 1 % | 0.0009 % (ff_cold, 3.3 V) | 0.0007 % (ss_hot, 3.3 V) | not run |
| Ground current (`ground_current`) | at most 120 uA | 89.9 uA (tt) | 89.9 uA (tt) | not run |
| Model against transistors (`model_agreement`) | at most 3 mV | not run | 0.020 mV (tt) | not run |
| Output noise at 100 kHz, stretch (`noise`) | at most 200 nV/rtHz | 169.9 nV/rtHz (ss_hot) | 170.0 nV/rtHz (ss_hot) | not run |
| Phase margin, stretch (`phase_margin_60`) | at least 60 deg | 54.8 deg (ff_hot), missed | 51.8 deg (ff_hot), missed | not run |
| Miller loop alone, overshoot (own row `inner_loop_overshoot`) | at most 25 % | 3.3 % (ff_cold) | 3.3 % (ff_cold) | not run |
| p_f over the outer crossover (own row `doublet_above_crossover`) | at least 1 | 1.996 (ss_cold) | 1.991 (ss_cold) | not run |
| Start-up with no bias current (own row `startup_no_bias`) | at most 1.4 V | 0.044 V (ss_hot, 3.3 V) | 0.068 V (ss_hot, 3.3 V) | not run |
| EN on threshold (`en_on_threshold`) | at most 1.0 V | 0.855 V (ss_cold, 3.6 V) | 0.856 V (ss_cold, 3.6 V) | not run |
| EN off threshold (`en_off_threshold`) | at least 0.4 V | 0.496 V (ff_hot, 2.7 V) | 0.494 V (ff_hot, 2.7 V) | not run |
| EN hysteresis (`en_hysteresis`) | at least 50 mV | 65.3 mV (ff_cold, 2.7 V) | 67.5 mV (ff_cold, 2.7 V) | not run |
| EN input current (`en_input_current`) | at most 1 uA | 0.738 uA (ff_cold, 3.6 V) | 0.738 uA (ff_cold, 3.6 V) | not run |
| Shutdown current, 100 us after EN falls from 5 mA (`shutdown_current`) | at most 1 uA | 0.085 uA (ff_hot, 3.6 V), ff_cold 3.6 V not measured | 0.073 uA (ff_hot, 3.6 V) | not run |
| Discharge below 0.1 V (`discharge_time`) | at most 10 us | 1.10 us (ss_hot, 2.7 V), ff_cold 3.6 V not measured | 1.37 us (ss_hot, 2.7 V) | not run |
| READY fall after EN (`ready_fall`) | at most 1 us | 0.67 us (ss_hot, 2.7 V), ff_cold 3.6 V not measured | 0.85 us (ss_hot, 2.7 V) | not run |
| Wake-up to within 1 % (`wakeup_settling`) | at most 25 us | 17.7 us (ss_hot, 3.6 V) | 18.1 us (ss_hot, 3.6 V) | 18.1 us (ss_hot, 3.6 V) |
| Wake-up peak (`wakeup_peak`) | at most 1.26 V | 1.2007 V (ss_cold, 3.6 V) | 1.2008 V (ss_cold, 3.6 V) | not run |
| Output error when READY rises (`ready_error`) | at most 1 % | 0.054 % (ss_cold, 2.7 V) | 0.023 % (ss_cold, 2.7 V) | not run |
| READY rise after EN (`ready_delay`) | at most 30 us | 19.8 us (ss_hot, 3.6 V) | 21.3 us (ss_hot, 3.6 V) | not run |
| EN toggled at 5 mA and during a wake-up (`mode_change_peak`) | at most 1.26 V | 1.2047 V (ff_cold, 3.6 V) | 1.2027 V (ff_cold, 3.6 V) | not run |
| EN low for 200 ns, output departure (`en_glitch`) | at most 1 % | 0.0027 % (ff_cold, 3.6 V) | 0.1177 % (ff_cold, 3.6 V) | not run |
| EN low for 200 ns, lowest READY over the supply (`en_glitch_ready`) | at least 0.5 | 0.99994 (ff_cold, 2.7 V) | 0.99117 (ss_cold, 2.7 V) | not run |
| Output while off, 10 us supply ramp (`off_during_ramp`) | at most 0.1 V | 0.071 V (ss_hot, 3.6 V) | 0.100 V (ss_hot, 3.6 V) | not run |
| Output while off, 1 us supply ramp (`off_during_fast_ramp`) | at most 0.2 V | 0.066 V (ff_hot, 3.6 V) | 0.096 V (ss_hot, 3.6 V) | not run |
| Output on a 1 us supply ramp, EN tied to VIN (`fast_ramp_peak`) | at most 1.4 V | 1.2007 V (ss_cold, 3.6 V) | 1.2008 V (ss_cold, 3.6 V) | not run |
| Output after a 20 us dip to 2.0 V (`dip_recovery_peak`) | at most 1.4 V | 1.304 V (ss_hot, 3.6 V) | 1.313 V (ss_hot, 3.6 V) | not run |
| Line step, each edge (`line_transient`) | at most 150 mV | 89.6 mV (ss_hot) | 94.7 mV (ss_hot) | not run |
| Output shorted through 1 ohm (`short_current`) | at most 20 mA | 14.52 mA (ss_hot, 3.6 V) | 14.50 mA (ss_hot, 2.7 V) | not run |
| Load at which the output is 1 % low (`limit_onset`) | at least 7.5 mA | 10.17 mA (ff_cold, 2.7 V) | 10.17 mA (ff_cold, 2.7 V) | not run |
| Current of the limit itself at 5 mA (`limit_standing_current`) | at most 10 uA | 7.24 uA (ff_cold, 3.6 V) | 7.24 uA (ff_cold, 3.6 V) | not run |
| Output after a 10 us short is released (`short_recovery_peak`) | at most 1.4 V | 1.273 V (ff_hot, 3.6 V) | 1.276 V (ff_hot, 3.6 V) | not run |
| Load step from 5 to 30 mA into the limit, settling (`limit_step_settling`) | at most 10 us | 1.56 us (ss_cold) | 1.50 us (ss_cold) | not run |

Every block passes the kit's DRC and LVS in its own configuration, with a row on the block alone at every corner, and the macro passes DRC, LVS and the LEF check in its own (extracted, from the `signoff run` of each in `.ci/run`). The EA, gain-stage, limit and enable benches take their bias from the drawn `ldo_bias`.

| Block | Area | Wiring | Row | Worst |
|---|---|---|---|---|
| `ldo_bias` | 182 um2 | 10 fF | VIN less IBIAS at 2 uA, 0.6 to 1.0 V | 0.935 V (ss_cold) |
| `ldo_ea` | 32390 um2 | 522 fF | input offset, 30 mismatch samples, within 6.5 mV | -3.64 mV (ff_hot) |
| `ldo_gain` | 9524 um2 | 303 fF | DC gain at least 46 dB, output 1 V under VIN | 50.2 dB (ss_hot) |
| | | | the same at ff_hot, output 0.437 V under VIN | 48.3 dB |
| `ldo_divider` | 7035 um2 | 197 fF | FB over OUT, 20 mismatch samples, 0.4125 to 0.4208 | 0.41423 to 0.41968 |
| `ldo_limit` | 1586 um2 | 50 fF | threshold current at ISENSE, 11.6 to 12.9 uA | 12.23 to 12.25 uA |
| `ldo_pass` | 15922 um2 | 436 fF | sense current at 5 mA, 4.5 to 7.5 uA | 5.52 to 6.22 uA |
| `ldo_cout` | 154330 um2 | 1575 fF | capacitance at 100 kHz, 175 to 225 pF | 180.6 to 220.7 pF |
| `ldo_enable` | 51209 um2 | 1021 fF | EN level that releases the bias line, 0.5 to 0.95 V | 0.589 V (ff_hot) |
| `ldo_reverse` | 2223 um2 | 202 fF | VIN less VOUT at the reverse trip, 24.6 to 49.6 mV | 25.1 to 49.1 mV |
| | | | hysteresis of the trip, 15 to 40 mV | 21.2 to 33.2 mV |
| `ldo_ready` | 11356 um2 | 455 fF | PG's rising threshold, 20 mismatch samples, 88.5 to 93 % | 89.88 to 91.59 % |
| | | | deglitch at 1.5 to 2.5 uA of bias, 3 to 12 us | 4.57 to 9.89 us |
| `ldo` (macro) | 564663 um2 | not summed | the four rows of the macro-extracted column above | |

The area is that of the devices as LVS counts it, and the wiring the capacitance that the extraction of each block adds (`cells.spice` of its CI run). The macro's outline is 976.6 um by 578.2 um (0.565 mm2), up from 0.415 mm2 before the reverse and READY comparators and the wider enable block; its floorplan has not been packed again.

`make bias_range` holds the loop, load-step, start-up and current-limit rows at 1.5 and 2.5 uA of bias at every corner (worst margin 50.1 deg, p_f at least 1.597, undershoot 170.0 mV, short current at most 18.15 mA, limit onset at least 7.63 mA; notes on the runs outside CI).

The crossings of the ranges, 300 mismatch samples and the loads below 50 uA are run outside CI (`make crossings`, `make mismatch`, `make minload`), and their results are in the notes on the runs outside CI (`doc/runs.md`). The loop model's long records (`make records`) are in the same notes, and how far the model agrees with the transistors is in the design note on the loop model. What is not met is listed in `signoff/pending`, which CI prints. It holds the stretch row of 60 degrees, which is out of reach with this topology as recorded in the design notes; two findings of the design review that are not built yet, the line transient against the supply's edge time (DR33) and the current limit under mismatch (DR39); one open finding of the EN filter (DR27): at ff_cold with 1.5 uA of bias one EN pulse width (562 ns) gave a partial response, READY low with a 24 mV dip of the output and no full off, in a run made before the enable block was drawn; and the window of the reverse comparator's own row, which leaves 0.5 mV to the extracted corners while mismatch spreads the trip by about 1 mV (sigma). A stretch row gates nothing, so the run ends SIGNOFF PASS with that row printed as missed. ngspice still finds some operating points only through its transient fallback, which the benches let run through the wake-up (design notes on the operating points and on simulation time).

## Layout

The pictures are made by `make plots` from the GDS that `make layout` writes (`build/layout/`, never committed). The macro has two rows of blocks with one routing channel between them: the output capacitor and the pass block below, and the divider, the EA, the gain stage, the reverse comparator, the limit, the bias cell, the READY comparator and the enable block above. The floorplan is not packed yet: the upper row is now longer than the lower one. Every block has its pins on the edge that faces the channel, and each net has one Metal4 track there (design note on the whole macro). The seven ports are Metal4 pins at the right edge, and `build/layout/ldo.lef` gives them as PINs with every other metal as OBS.

![ldo](doc/layout_ldo.png)

| Port | Metal | Place (um, from the lower left corner) |
|---|---|---|
| READY | Metal4 | x 972.6 to 976.6, y 350.2 to 351.2 |
| EN | Metal4 | x 972.6 to 976.6, y 348.0 to 349.0 |
| VREF | Metal4 | x 972.6 to 976.6, y 345.8 to 346.8 |
| IBIAS | Metal4 | x 972.6 to 976.6, y 343.6 to 344.6 |
| VIN | Metal4 | x 972.6 to 976.6, y 300.4 to 320.4 |
| VSS | Metal4 | x 972.6 to 976.6, y 279.2 to 299.2 |
| VOUT | Metal4 | x 972.6 to 976.6, y 258.0 to 278.0 |

![ldo_ea](doc/layout_ldo_ea.png) ![ldo_gain](doc/layout_ldo_gain.png) ![ldo_divider](doc/layout_ldo_divider.png) ![ldo_enable](doc/layout_ldo_enable.png)
![ldo_pass](doc/layout_ldo_pass.png) ![ldo_cout](doc/layout_ldo_cout.png) ![ldo_limit](doc/layout_ldo_limit.png) ![ldo_bias](doc/layout_ldo_bias.png)
![ldo_reverse](doc/layout_ldo_reverse.png) ![ldo_ready](doc/layout_ldo_ready.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | supply | 2.7 to 3.6 V |
| VSS | ground | |
| VREF | input | 0.5 V reference |
| IBIAS | input | 2 uA bias current (1.5 to 2.5 uA), sunk from this pin |
| EN | input | enable, VIN domain, on at 1.0 V or more and off at 0.4 V or less; open means off; tie to VIN for always on |
| READY | output | VIN domain, push-pull, high once the wake-up has ended and the output is above about 91 % of its value; low after a deglitch once it falls below about 89 %. Both thresholds are fractions of VREF, so READY reports the output only while VREF is at 0.5 V: while VREF is absent or still rising, READY can be high with the output near 0 V |
| VOUT | output | 1.2 V, 50 uA to 5 mA, discharged in shutdown; let go of when held above VIN |

## Set-up and use

The project needs `signoff` (the sign-off command, `signoff help`), ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, and KLayout's Python module in `$PYTHON_EXE`, which draws the kit's PCells. The Python packages (numpy, scipy, control, gdstk, matplotlib, pytest) are installed by the Makefile into `.venv` from `requirements.txt`.

| Command | What it does |
|---|---|
| `make` | the main job: gm/ID tables and the sizing script at tt and ss_cold, the layout of every block, the macro and its LEF with the project's rule script (LU.b and wide-metal spacing), the extracted netlists with merged fingers (`make extracted`, `make extracted_macro`), then `signoff run` on every configuration in `signoff/` side by side, then the pending list |
| `make test` | the tests: pytest on the measurement code, the rule script and the LEF writer, then the same layout and sign-off runs |
| `make crossings`, `make mismatch`, `make minload` | runs outside CI, on the extracted core (`VIEW=--schematic` for the schematic); `make mismatch` also runs READY's threshold with 20 samples at tt |
| `make bias_range` | `loop`, `load_step`, `startup`, `wakeup`, `limit`, `limit_step` and `limit_standing` at 1.5 and 2.5 uA of bias at every corner, outside CI (`JOBS=N` runs N simulations at once) |
| `make records` | the loop model's long records at every corner: output over the input and load ranges, PSRR from 100 Hz to 10 MHz, margins from no load to 5 mA |
| `make plots`, `make datasheet` | the layout pictures in `doc/`, and the datasheet's curves in `doc/plots/` |
| `make wire_caps` | the capacitance between blocks in the extracted macro against the estimates of `ldo_open` (notes on the runs outside CI) |

`.ci/run` installs the system packages it needs, calls `make test` and prints its wall time. The last complete run, at commit 886a0cf (clean clone, empty HOME, 8 cores), which differs from c0feb0c only in documents and a docstring, took 2888 s (48.1 min): the regulator's spec check met 44 of 44 rows in 2047 s, its five planted faults took 690 s, and it ended SIGNOFF PASS on every configuration; its CPU time was not recorded. The run before it, at commit c0feb0c (clean clone, empty HOME, 8 cores, nothing else on the machine), took 2656 s (44.3 min) of wall time and 288 minutes of CPU. Every block's configuration and the macro's were done about 11 minutes after the start; the regulator's own spec check took 31 minutes and its five planted faults 11.5 more, and the run ended SIGNOFF PASS on every configuration. This is over the 30 minutes that CI aims at, and a machine with 2 cores would need about 2.4 hours, over the two-hour limit; cutting it further is the first open item. A larger time step or a looser tolerance cut the transient benches by up to 3 but stopped runs with a timestep too small where a comparator snaps, so the benches keep their print step (design note on simulation time). Before the merged netlists, the design with the protections took over two hours on 8 cores (d5585ee), and the design before the protections 22.3 minutes (14b2ee1). The planted faults are patches in `tests/faults/` that signoff applies to a copy of the project, and each must fail the row or check it names: `shunt_diode_swapped` and `cf2_across_lower_resistor` (Cf2 across Rf1, which also moves the model's z_f and margin) fail `phase_margin`, `soft_start_cap_shorted` (the soft-start capacitor with both plates on SS) fails `ready_error`, `sense_device_doubled` (the limit's sense device with two fingers) fails `limit_onset`, `reverse_flag_forward` (the VOUT side of the reverse comparator on VSS, so the flag stays forward) fails `reverse_current`, and `pair_dummies_active` fails the LVS of the error amplifier. The specification has no logic, so there is no logic bench, no logic fault and no OpenROAD flow. Each fault that changes a drawn block patches its layout script as well, so that LVS still matches and the row is what catches it. Only a SIGNOFF PASS is signed off.

## Project layout

| Folder | Contents |
|---|---|
| `ip/` | one hand-written subcircuit a file, and the top level `ldo` |
| `bench/` | ngspice testbenches, one a figure group |
| `sizing/` | gm/ID sweep deck and sizing script |
| `model/` | the loop model, its block decks, the command bench `model` and the long records |
| `measure/` | phase-margin extraction (post script of `loop`), the gm/ID lookup, the netlist reader and the wire-load comparison |
| `layout/` | one gdstk script a block, the top level `ldo.py`, the LEF writer, the shared layer and via module `draw.py`, the kit PCell wrapper, the rule script, the picture script, and `merge_fingers.py` with `extract.toml`, which turn Magic's netlists into the ones the configurations simulate |
| `sweeps/` | corner sets for the runs outside CI |
| `signoff/` | configurations of the regulator, of the macro and of each block, copied limits files, pending list |
| `tests/` | pytest, with `cases/` for the project's own inputs and `faults/` for the planted faults |
| `doc/` | datasheet, design review table, design notes, runs outside CI, layout pictures and the datasheet's curves (`doc/plots.py`) |
