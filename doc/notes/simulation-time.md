# Simulation time of the sign-off

## Failure

With the protections in, the regulator's own configuration took 114 minutes for its rows alone in the CI run at d5585ee (clean clone, 8 cores), and the whole `.ci/run` did not end within two hours; before the protections it had taken 22 minutes (14b2ee1). Summed over its run folders, the spec check of `signoff/ldo.toml` took about 55,000 CPU seconds (`dc` 12,000, `loop` 4,000, the transients of the modes and protections 1,000 to 3,800 each), and the macro's three benches another 11,500. CI must end within 30 minutes on 8 cores and within two hours on 2.

## Cause

- Every drawn finger is a device of its own in Magic's netlist. The 80 fingers of the pass device are 80 PSP instances, and the extracted core held 418 transistors where the schematic has 146. ngspice spends most of a transient in loading the devices (20 of 26 s in a scratch `mode_change` run), so a time step cost 3.4 times what the same circuit costs with one device per drawn transistor.
- The same split trapped Newton: with the reverse comparator's MCB as the 16 devices that its fingers give, the operating point of about half the samples fell back on ngspice's transient, which costs 40 us of start-up each time (design note on the operating points, third round).
- Two benches read a wrong state from that fallback. `inner_step` holds the divider's top on a 10 s low-pass of the output, which the transient fallback starts at 0 V, so the loop stayed open and the bench read 1087.7 % at ss_hot in CI and 11638 % at ff_cold in a scratch run. The model's reference run had no 40 us fallback and read 0.83 V at 5 mA where the transistors give 1.199 V (`model_agreement` 378 mV).

## Fix

- `layout/merge_fingers.py` takes Magic's netlist of each cell from `signoff extract` (`layout/extract.toml`, which judges nothing) and writes it again with each set of parallel fingers (same model, gate, bulk, source and drain nets, length and finger width) as one device of ng fingers, w their sum, and the junction areas and perimeters that Magic gave the fingers summed on the net they sit on. Nets, capacitances and every other element are copied as they are. Each configuration names these netlists as its cells' `extracted`, and signoff checks that they match the schematic and hold Magic's capacitance. PSP scales a device of ng fingers from its width per finger, so the currents are the fingers' sum. The kit's mismatch model draws the threshold and mobility of one device with the sigma of its whole gate area, the spread of the fingers' average; its width and length offsets are drawn once for the device instead of once a finger. The extracted core now has 146 transistors, as the schematic. `make extracted` writes the leaves and `make extracted_macro` the macro.
- `inner_step` starts from a 1 us supply ramp, so its operating point is the trivial one at 0 V, lets the divider's top follow the output until 45 us, after the wake-up and the soft-start, and then holds it while the load steps at 50 us.
- The model's reference deck falls back on 40 us of transient, as the benches do.
- `loop` solves with KLU, and its transient fallback takes steps of 20 ns at most, the transient benches' own, where the other benches keep 100 ns. With the planted fault of the shunt diode at ff_cold, one operating point's transient fallback stopped with a timestep too small after 106 s under the default solver and ended in 28 s under KLU, with the output at 1.1994 V. Without the fault the five corners gave the same margins under both solvers. In the CI run at f6312fb the planted fault of Cf2 still gave no margin at ff_cold, because a fallback stopped with a timestep too small, so the fault was not caught; that deck's fallbacks stopped at 100 and 40 ns and ended at 20 ns (108 s for the deck).

## Results

Scratch runs (`signoff sim signoff/ldo.toml BENCH --corner C`, extracted leaves):

| Change | Effect |
|---|---|
| fingers merged, `mode_change` case 1 at tt, 3.6 V | 29.4 s to 8.8 s, peak 1.200567 V to 1.200545 V |
| fingers merged, `dc`, 16 samples that had fallen back in CI | all 16 without the transient fallback, 2 to 4 s each against about 100 s; 3 of the 40 samples at tt still fall back |
| fingers merged, `inner_step` from a supply ramp | 2.17 % at tt, 3.19 % at ff_cold |
| fingers merged, the reference run with its fallback | `model_agreement` 0.0025 mV at tt |
| fingers merged, the 21 transient row benches at ff_cold | every run gave its figures, `wakeup`, `mode_change`, `ready_output` and `enable` among them |

The CI run at f6312fb (clean clone, empty HOME, 8 cores, nothing else on the machine) took 50.2 minutes of wall time and 327 minutes of CPU, against over two hours of wall time before. Every block's configuration and the macro's were done 11 minutes after the start (the macro's rows in 542 s against 1615 s). The spec check of `signoff/ldo.toml` took 2201 s and met 43 of its 44 rows: `model_agreement` gave no value at ff_cold, where the single reference deck of three regulators hit its 600 s limit (split since into two decks; 102 s at ff_cold). Its faults took 679 s. This is still over the 30 minutes that CI aims at, and its 5.4 hours of CPU would take a machine of 2 cores about 2.7 hours, over the two-hour limit.

The CI run at c0feb0c, with the two reference decks, the singular-matrix warning of KLU no longer voiding them and the 20 ns fallback of `loop`, ended SIGNOFF PASS on every configuration in 2656 s (44.3 minutes, 288 CPU minutes): the spec check of `signoff/ldo.toml` met its 44 rows in 1842 s and its five faults took 690 s, each failing its row.

## What did not work

- A larger step. A largest step of five print steps (`tran TSTEP TSTOP 0 TMAX`) cut the transient benches at tt from 1,885 to 1,245 CPU seconds with every row within 0.5 % of its figure, but at ff_cold, 2.7 V it stopped `wakeup`, `mode_change` and two `ready_output` runs with "timestep too small", and the limit's fault at the same corner. A looser truncation-error tolerance (reltol 1e-3, or trtol 30 to 70) stopped 3 of 26 runs at tt. Each stop came where a comparator snaps, most often CB of `ldo_ready` falling as READY rises, and every small change to the netlist or the options (the thermal node of the kit's rhigh tied to ground in a scratch copy, a capacitor on READY's tap, another rshunt, gmin or solver) moved the stop to another run rather than removing it. signoff voids a run with any ngspice error, so a second attempt in the same deck is no remedy. The benches keep their print step as their largest step.
- The 20 ns fallback everywhere. In `dc` at ff_cold it stopped 7 of 40 samples with a timestep too small that the 100 ns fallback carries through (the CI run at f6312fb, and the same 7 samples again), and with a supply ramp of 2 us added it read the 5 mA output as 0 V after the sweep. `dc` and the other benches keep 100 ns.
- `option noopiter`, nodesets of the forward state and `alter` in place of `alterparam` and `reset` in `loop`: its operating points still fell back 4 to 8 times in 10 at tt.
