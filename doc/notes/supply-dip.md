# Output on the return from a supply dip

## Failure

With VREF and the bias present, VIN falling from 3.3 or 3.6 V to 2.0 V for 20 us with 1 us edges lifted the output far above regulation on the return (finding DR16 of the review of the drawn core). The own row `dip_recovery_peak` allows at most 1.4 V at every corner, 50 uA and 5 mA, from both supply levels.

| Figure | View | Command | Worst |
|---|---|---|---|
| `dip_peak_v`, from 3.6 V | schematic | `signoff sim signoff/ldo.toml supply_dip --schematic` at the five corners | 1.701 V (ss_hot, 50 uA) |
| `dip_peak_v`, from 3.3 V | schematic | same run | 1.467 V (ss_hot, 50 uA) |
| `dip_peak_v`, from 3.6 V | extracted | `signoff sim signoff/ldo.toml supply_dip --corner tt` | 1.606 V (tt, 5 mA) |

## Cause

In the dip the loop still regulates, with the pass gate about one Vsg below VIN. On the 1.6 V/us return the output rises, the EA output falls to about 0.1 V within 0.3 us and M6 turns off, so M7 alone lifts the gate. Every microampere that lifts the gate against the output flows through Cc1 into the output, and M7's 20 uA into 16 pF gives 1.25 V/us against the supply's 1.6 V/us. The pass device's Vsg therefore grows during the edge (0.54 to 0.59 V at ss_hot, 50 uA), its Vds grows by 1.6 V, and the output climbs at about 0.45 V/us until the edge ends.

The output capacitor holds only about 45 ns of the 5 mA load per volt. A pull-up that lifts the gate much faster than M6 can answer therefore empties the output within a few hundred nanoseconds, so the added pull-up must stay within what M6 can sink.

## Attempts

The candidate netlists went into the `supply_dip` deck unchanged and ran in ngspice on the schematic core, from 3.6 V, at the corners named. Peaks are the highest output on recovery, and the low is the lowest output after the return edge.

| Attempt | Peak, 50 uA | Peak, 5 mA | Low after the edge | Outcome |
|---|---|---|---|---|
| PMOS 20 um / 0.5 um from VIN to the gate, its gate at VIN through 1 Mohm of rhigh and 1 pF | 1.471 V (ss_hot), 1.490 V (ss_cold) | 1.463 V (ss_cold) | 0.17 V (ss_hot, 5 mA) | the pull-up outruns M6 and the output collapses |
| Same, 60 um wide | 1.446 V (ss_hot), 1.478 V (ss_cold) | 1.455 V (ss_cold) | 0 V | same |
| RC-driven switch in series with a 20 uA or 40 uA mirror from PBIAS | 1.517 V and 1.527 V (ss_cold) | 1.498 V (ss_cold) | 0.96 V | the switch waits for about 0.5 us of edge before its Vsg passes the threshold |
| Same with 2 Mohm | 1.506 V (ss_cold) | 1.478 V (ss_cold) | 0.87 V | same |
| M7's gate through 100 kohm of rhigh from PBIAS with 1 pF to VSS | 1.314 V (ff_hot) | 1.296 V (ff_hot) | 0.88 V | met at the five corners and both levels, but `startup_no_bias` rose to 1.716 V at ff_hot |
| Same with 250 kohm and 500 kohm | 1.295 V and 1.292 V (ss_hot) | 1.307 V (ss_hot) | 0.55 V and 0 V (ss_cold, 5 mA) | M7 outruns M6 after the edge |
| 100 kohm, 1 pF grounded through an NMOS gated by HOLD_N | not run | not run | not run | `startup_no_bias` still 1.715 V at ff_hot |
| 100 kohm, 1 pF switched by HOLD_N, 1.5 pF from PBIAS to VIN | 1.314 V (ff_hot) | 1.296 V (ff_hot) | 0.95 V | kept |
| The same without the HOLD_N switch | not run | not run | not run | `startup_no_bias` 1.326 V at ff_hot, too close to 1.4 V |

Without bias current, PBIAS is held to VIN only by capacitance. The 1.5 pF from PBIAS to VIN replaces the coupling that M7's gate gave PBIAS before M7 moved to its own node. Without it, PBIAS lags a 10 us ramp by about 0.5 V, M11 lifts HOLD_N and the hold lets go.

## Fix

M7's gate is now PLOAD, which reaches PBIAS through Rl (rhigh, 100 kohm) and is held by Cl (1 pF of cap_cmim) to VSS. In regulation no current flows in Rl, so M7 still carries its 20 uA and the stage draws no standing current that it did not draw before. When VIN rises fast, PLOAD lags PBIAS, and M7 lifts the gate with several times its bias. The lag decays within about a microsecond, so the EA and M6 take the gate back before the output sags. Rl is kept at 100 kohm because larger values let M7 outrun M6 at 5 mA.

- Cl is grounded through M14, an NMOS gated by HOLD_N. While the hold is on, Cl floats and cannot load PBIAS.
- Cb (1.5 pF of cap_cmim) from PBIAS to VIN keeps PBIAS at VIN when no bias current flows.
- HOLD_N is now a port of `ldo_gain`, so the enable block can pull it low. M11 and M12A/M12B are unchanged.

## Figures after the fix

Extracted core (`ldo_ea`, `ldo_gain` and `ldo_divider` from their layouts), at the five corners, each run as `signoff sim signoff/ldo.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2`:

| Row | Worst | Limit |
|---|---|---|
| `dip_recovery_peak` | 1.324 V (ff_hot, from 3.6 V) | at most 1.4 V |
| `phase_margin` | 53.33 deg (ff_hot) | at least 45 deg |
| `doublet_above_crossover` | 1.426 (ss_cold) | at least 1 |
| `undershoot` | 150.0 mV (ss_hot) | at most 200 mV |
| `load_settling` | 3.44 us (ss_hot) | at most 5 us |

`signoff run signoff/ldo_gain.toml` passes, with a gain of 50.2 dB and 48.2 dB at ff_hot with OUT 0.437 V below VIN (extracted).

The 1 us supply ramp from 0 V is not mended here. The same bench prints `fast_ramp_peak_v`: 1.88 V at ff_hot and 1.70 V at tt on a ramp to 3.6 V (extracted). This is mended together with the hold release of the enable block.

The lagging gate over-drove the pass gate on every rising supply edge and was later replaced by a biased slope detector, which keeps this row met (design note on the line transient).
