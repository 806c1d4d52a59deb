# Line transient

## Failure

With VIN stepping from 2.7 to 3.6 V in 1 us at 50 uA, the output fell by up to 272 mV at ss_cold on the extracted core (166 mV at tt, 204 mV at ss_hot), finding DR26 of the review after the power-down. The own row `line_transient` now judges the `line_step` bench: VIN from 2.7 to 3.6 V and back with 1 us edges, at 50 uA and 5 mA, and on each edge the largest excursion of the output either way from its value settled before that edge. The limit is 150 mV at every corner.

## Cause

M7's gate PLOAD used to reach PBIAS through Rl (100 kohm of rhigh) with Cl (1 pF) to VSS, a fix for the return from a supply dip (design note on the supply dip). On a rising edge PLOAD lagged PBIAS, so M7 sourced several times its 20 uA and lifted the pass gate faster than VIN. The pass device turned off for about a microsecond and the 50 uA load drained the output capacitor. The overdrive was set by the Rl Cl time constant, so it followed the resistor's corner and temperature. On a falling edge Cl held PLOAD up and starved M7, which helped there.

What the gate needs is a pull-up that follows the supply's slope by C_gate dVIN/dt, with C_gate about 16.5 pF (Cc1 and the pass device's Cgd), on both edges. A detector with no standing current waits for its own threshold and brings back the overshoot on the return from a dip (DR29), and one that acts on rising edges only leaves the falling edge to the loop (DR30).

## Fix

M7 now mirrors a diode M18 of one mirror unit, whose current is a copy of the bias current plus Cd dVIN/dt:

- M15 (half a mirror unit from PBIAS, 1 uA) feeds the NMOS diode M16, and M17 sinks about 2 uA from PLOAD.
- M18 carries that 2 uA in regulation, so M7, ten units of M18, still carries 20 uA.
- Cd (1.45 pF of cap_cmim) from PLOAD to VSS has to follow VIN through M18. M7 therefore adds ten times Cd dVIN/dt on a rising edge and takes it off on a falling one, from the first millivolt of the edge. On the 0.9 V/us falling edge Cd needs 1.3 uA, which M17 can take (2 uA, and 1.5 uA at the low end of the bias range).
- Rl, Cl, M14 and Cb are gone. Cb was there to keep PBIAS at VIN during a ramp with no bias current. `startup_no_bias` stays at 0.055 V without it, because the enable block's hold now keeps the gate at VIN until its wake-up delay, which runs from the bias current, has passed.

Cd and Cc1 are both MIM, so ten times Cd tracks the gate's capacitance over the capacitor corners. The layout places M15 over M16 and M18 over M17 at the end of the two rows, and Cd below the ties where Cl was.

## Attempts

Schematic figures are from `signoff sim signoff/ldo.toml BENCH --schematic` and extracted ones from the same command without `--schematic`, at the corners named. Ground current is at tt against 78.6 uA before the change (both views).

| Attempt | Line transient, worst | Ground current, tt | Outcome |
|---|---|---|---|
| Lagging gate, as before (extracted) | 272 mV (ss_cold, 50 uA, rising edge) | 78.6 uA | missed |
| M15 a quarter unit, M17 four units of M16 (8 um), Cd 1.45 pF (schematic) | 89.3 mV (ss_hot, 50 uA) | 82.4 uA | 3.8 uA added, above the 3.5 uA budget |
| M15 an eighth unit (2 um wide), M17 eight units (operating point only) | not run | 83.7 uA at 3.6 V | the narrow M15 carries more per um, worse |
| M17 trimmed to 7.6 um, Cd 1.2 pF (schematic) | 100.3 mV (ss_hot, 50 uA) | 81.2 uA | met, Cd too small |
| M17 7.6 um, Cd 1.74 pF (schematic) | 104.2 mV (ss_hot, 50 uA) | 81.2 uA | met, Cd too large |
| M17 7.6 um, Cd 1.45 pF (schematic) | 92.6 mV (ss_hot, 50 uA) | 81.2 uA | kept |
| The same, extracted | 96.7 mV (ss_hot, 50 uA, rising edge) | 81.2 uA | met, but output noise at 100 kHz 191.6 nV/rtHz (ss_hot), up from 140.2 |
| M15 half a unit (8 um), M16 two fingers, M17 1.9 times M16, extracted | 96.6 mV (ss_hot, 50 uA, rising edge) | 81.5 uA | kept, noise 170.1 nV/rtHz |

The first cut drew 3.8 uA more because M18 carried 2.14 uA and M7 21.4 uA. The drains of M15 and M17 sit about 2 V further from their sources than those of M1 and M16, and channel-length modulation adds about 6 % to the copy. M17 at 7.6 um (3.8 units) brings M18 to 2.00 to 2.08 uA and M7 to 19.8 to 20.8 uA over the corners and 2.7 to 3.6 V, against 20.2 uA before.

With M15 at a quarter unit, the noise of M15 and M16 reached PLOAD copied four times by M17, and the output noise at 100 kHz rose by a third (the stretch row allows 200 nV/rtHz). M15 at half a unit (one 8 um finger, as M1's) with M16 doubled halves that copy, for 0.3 uA more. M17 is unchanged at 7.6 um, now 1.9 times M16, and M18 carries 1.97 to 2.05 uA.

## Figures after the fix

Extracted core (`ldo_ea`, `ldo_gain` and `ldo_divider` from their layouts, the other blocks as schematics) at the five corners, from `signoff sim signoff/ldo.toml BENCH -j 2`. The margin is the worst of the outer loop and every loop over the five loads, against the same run on the core before the change.

| Corner | `line_transient`, worst edge | Margin, before and after |
|---|---|---|
| tt | 74.0 mV | 56.32 and 56.24 deg |
| ss_hot | 96.6 mV | 53.52 and 53.50 deg |
| ss_cold | 62.4 mV | 57.45 and 57.53 deg |
| ff_cold | 58.2 mV | 57.87 and 57.77 deg |
| ff_hot | 89.9 mV | 51.93 and 51.98 deg |

- At 1.5 and 2.5 uA of bias (`--at ibias=1.5u,2.5u`), `line_transient` is at most 115.9 mV (ss_hot, 1.5 uA). `dip_recovery_peak` was at most 1.333 V there (ss_hot, 1.5 uA), run with M15 at a quarter unit.
- At the crossings of the ranges (`signoff sim sweeps/crossings.toml line_step -j 2`), no crossing is worse than the five corners: 95.5 mV at fs_hot and 94.4 mV at ssb_hot, with wcs passives at most 92.5 mV (ffw_hot).
- Ground current at tt is 81.5 uA, 2.9 uA more than before.
- Output noise at 100 kHz and 5 mA is 91.2 to 170.1 nV/rtHz (ss_hot), against 83.6 to 140.2 before.
- `dip_recovery_peak` is 1.3133 V at worst (ss_hot, from 3.6 V) and `fast_ramp_peak` 1.2007 V (ss_cold).
- `doublet_above_crossover` is 1.985 at worst (ss_cold).
- PSRR at 10 kHz and 5 mA rose from 61.8 to 71.0 dB at worst, because M7 now also carries the gate's share of the supply's ripple.
- With the final sizes, the 5 mA operating point of `dc` at ff_cold, 3.6 V and mismatch sample 9 found no solution (gmin and source stepping both failed), so `vout_accuracy` had a run without a figure. The `dc` deck now sets `rshunt=1e12`, 3.6 pA at most, and every sample converges. `vout_accuracy` then gives 1.1904 to 1.2088 V over the five corners.
- Every other row that `dc`, `load_step`, `startup_nobias` and `psrr` judge is met at the five corners. `function`, `startup`, `wakeup`, `enable`, `shutdown`, `mode_change`, `off_ramp` and `inner_step` were run with M15 at a quarter unit and met every row there.
- `signoff run signoff/ldo_gain.toml` passes (DRC, LVS, and 50.2 dB of gain, 48.2 dB at ff_hot with OUT 0.437 V below VIN). The block grew from 7 447 to 9 113 um2.

At ss_hot and 50 uA the output first rises by about 69 mV early in the rising edge and then dips by 97 mV just after it. The detector is slow to settle. On the schematic at ss_hot, M18's current rises from 2.0 uA to 3.1 uA in the first 0.3 us of the edge and reaches its final 3.5 uA only near the end, so the gate lags VIN early in the edge. After the edge it decays as slowly, and M7 keeps lifting the gate for about 0.3 us (VIN less GATE falls from 0.54 to 0.46 V). The time constant is (Cd plus the gates of M7 and M18) over gm18. A larger current in M18 would shorten it, at the cost of ground current, and at 1.5 uA of bias the figure is 19 mV higher.
