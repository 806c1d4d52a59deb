# Operating points with the protections

## Failure

Once the reverse comparator, the divider feet and READY's divider were in, several benches of `signoff/ldo.toml` stopped before their first time point. The operating point went to NaN on every node through gmin stepping, source stepping and the transient fallback, and ngspice blamed node "vin". In every case the OSDI rhigh model (r3_cmc) of the dividers had reported voltages beyond its vmax in the first iterations.

- Six decks on the schematic at the five corners, first seen after the new ports were wired.
- `dc`: 8 of 40 mismatch samples at ff_cold on the schematic, operating point or the sweep to 5 mA.
- `shutdown`: the no-load case at ff_cold, 3.6 V.
- `enable`: a timestep too small at ff_cold, 3.6 V, as EN fell past the off threshold.

## Cause

Both dividers hang from VOUT with feet that FWD opens. While Newton's iterates have FWD low, VOUT and every divider node have no path to ground but the solver's own shunt, so the step on those nodes is huge and the resistor model returns NaN. With either foot tied closed, or without READY's divider, the same samples converge.

## Fix

- `[spice] options` of `signoff/ldo.toml` is `method=gear reltol=1e-4 chgtol=1e-16 rshunt=1e12`, which solved the six decks. gminsteps=100 made them worse.
- Where every homotopy fails, ngspice falls back on a transient operating point, which by default runs 10 us from full supplies and ends inside the wake-up delay. On the extracted core 3 of the 8 samples of `dc` went that way without a warning and read 0.96 to 1.10 V at 50 uA. `bench/dc.sp` lets that fallback run 40 us (`optran 1 1 1 100n 40u 0`), which covers the wake-up and the soft-start; with 100 us the three samples read 1.193 to 1.207 V, what their load sweeps give, and 40 us gave the same figures on the samples it was tried on. Where even that fallback fails, the bench reads the load at the end of a start-up from 0 V.
- KLU converged on all 8 schematic samples, but on the extracted core it sent the same samples to the short fallback and read 1.07 V, so `dc` does not use it. KLU also breaks `.noise`.
- `bench/enable.sp` uses KLU, which carries the ff_cold transient through.
- `bench/shutdown.sp`, `bench/ready_output.sp` and `bench/ready_short.sp` start from a supply ramp of 1 us, so that their operating point is the trivial one at 0 V. A nodeset of the output at 1.2 V had mended the schematic's no-load case of `shutdown`, but on the extracted core at ff_cold, 3.6 V that case still found no operating point and another stopped with a timestep too small. From the ramp the same deck gives a discharge of 1.18 us there (scratch run of the CI deck).

Larger rshunt or gmin, nodesets on the comparator's nodes, on VOUT alone or on FB, FWD, VB and RAIL together, a 1 Mohm leak across each foot switch and itl1=1000 each solved some of the failing samples and not others. With both feet tied closed, or either divider made of ideal resistors, every sample converged, so the trap lies in the two FWD-gated dividers together. The circuit was not changed for it.

## Cost, and what traps Newton

The fallbacks keep the figures right but cost time. In the CI run at 93dc28e, about half of the 200 samples of `dc` went through the failed homotopies and the 40 us transient, and a `dc` run took 60 s on average against about 10 s for one that converges at once. One sample (tt, 3.6 V, number 20) found its 50 uA point but not the first point of the load sweep, so it gave no value at 5 mA; `bench/dc.sp` now falls back on a start-up for either load, and that sample then reads 1.2050 and 1.2050 V.

Scratch operating points of one slow sample (tt, 3.6 V, number 1, extracted) show where Newton is caught:

| Change to the netlist, scratch only | Operating point |
|---|---|
| none | homotopies fail, transient fallback |
| VB tied to VIN by 1 ohm | direct, 9 s, same output |
| VB tied to VIN by 100 kohm or 1 Mohm | homotopies fail |
| RAIL, or FWD, tied to VIN | homotopies fail |
| the whole reverse block replaced by ties of VB, RAIL and FWD to VIN | direct, 7 s |
| an NMOS diode from VIN to VB (10 um) | direct, but the output 10 mV off in two samples |

So the trap is the well node VB, which only switches reach. Newton starts it at 0 V with VIN at full value, which forward-biases the source junctions of every PMOS on VB, the 800 um pass device among them. A fix in the circuit has to hold VB near VIN from the first iteration without a path from VOUT to VIN in reverse; none was found in this round.

## Second round: the pull-down of EAOUT

The CI run at 5daf030 did not end within two hours. Decks of that run at 93dc28e (extracted leaves) were taken again in scratch, with `op` alone and no nodesets, one ngspice a deck on 8 cores. In that run, 112 of the 200 samples of `dc` had fallen back on the transient; `inner_step`, `loop`, `load_step` and `enable` had fallen back too, `loop` at six of its ten operating points at ff_cold. Each change below was made to a copy of the extracted netlist; the figures are the samples that reached their operating point without the transient fallback.

| Change, scratch only | Result |
|---|---|
| a PMOS from VIN to VB gated by VOUT (10 um, then 40 um), which is on only while VIN is above VOUT by a threshold | 3 of 6 slow samples, then 1 of 6 |
| the same with its twin from VOUT to VB gated by VIN, or with an NMOS diode from VIN to VB | 0 of 6 |
| a 1 ohm tie of either divider's foot to VSS, or of both | 1 of 5 |
| the reverse block replaced by ties of VB, RAIL and FWD to VIN | 5 of 6; at ff_hot 6 of 6 |
| one device of the reverse block taken out at a time (MLB, MWO, MGP, MRL tied, MP3 and MN3 with FWD tied) | 1 to 5 of 6; without MGP one sample settled with the output at 3.49 V, since nothing then pulls the gate up in reverse |
| MEAR, the pull-down of EAOUT on REV, taken out | 6 of 6, and 159 of all 200 samples (88 of 200 in the CI run, with its nodesets) |
| MEAR made long (0.3 by 10 um or 40 um) or 1 by 2 um | 5, 6 and 6 of 6 |

MEAR kept M6 off in reverse. It is not needed: with the divider feet open, FB sits at VOUT, above VREF, so an EA that has a supply turns M6 off itself, and the enable block ties EAOUT low while it holds. Without it, `reverse_current` is at most 0.983 uA (ff_hot) and `handover` 1.198 to 1.2034 V, as with it (schematic, `signoff sim signoff/ldo.toml reverse --schematic` and `handover --schematic`, five corners). In the Newton iterations it tied the loop to the flag: while the flag's logic on VB was undecided, a high REV cut the loop at EAOUT. MEAR and the EAOUT port of `ldo_reverse` were taken out, and the block was drawn again (43.1 by 51.6 um, SIGNOFF PASS).

Without MEAR, 41 of the 200 samples still fall back, 33 of them at ff_hot. The default fallback, 10 us of transient from full supplies, read 0.70 to 1.18 V on 25 of them against the 1.19 to 1.21 V of the CI run (whose `dc` had the 40 us fallback). A 40 us fallback that also ramps the supplies in 2 us (`optran 1 1 1 500n 40u 2u`) agreed with the CI run to 0.5 mV on all 196 samples that it finished, and stopped with a timestep too small on 4; source stepping first took 48 s a sample on average and failed on 29. So every bench of `signoff/ldo.toml` that takes an operating point (`loop`, `psrr`, `noise`, `iq`, and the transients that start from one) now runs `optran 1 1 1 100n 40u 0`, the fallback that `dc` already had.

## Third round: the drawn comparator

The CI run of the block without MEAR (2eb74f7, stopped after 10 minutes) still fell back on the transient in 18 of its first 20 samples of `dc` at tt, 3.6 V, where the scratch runs above, which had the schematic of the reverse block in the extracted core, had not. Eight of those samples were run again from that CI run's decks (extracted core, `op` alone, no nodesets), each with one change to `ldo_reverse`:

| `ldo_reverse` in the deck, scratch only | Direct operating points |
|---|---|
| extracted, as in CI | 1 of 8 |
| the schematic | 8 of 8 |
| the schematic with MCB as 16 devices of 5 um, as the extraction gives it | 1 of 8 |
| the same without mismatch on the hv MOS | 1 of 8 |
| the schematic with MCB as 8 devices of 10 um | 1 of 8 |
| the schematic with MCB as 2 devices of 40 um in 8 fingers each | 8 of 8 |
| the schematic with MCB as 2 single fingers of 40 um | 4 of 8 |
| the schematic with MCA as 2 devices of 5 um | 7 of 8 |
| extracted, with 100 Mohm from NA, NB, or both to VSS | 0 to 1 of 8 |
| extracted, with a PMOS from VIN to VB gated by VOUT, or a sink on NB gated by VIN | 3 and 2 of 8 |
| extracted, with `gmin=1e-10`, `itl1=500`, KLU or `pivrel=1e-2` | 0 to 1 of 8 |
| extracted, with `rshunt=1e9` | 6 of 8, but the output 0.2 mV lower |
| extracted, with nodesets of the forward state, of the reverse state, or of VB and the gate at VIN | 0 to 2 of 8 |

So Newton is caught once MCB, the comparator's device on VOUT, is many devices, as the extraction gives it from its drawn fingers (Magic gives each finger of a multi-finger device as a device of its own, as it does for MWI and MRL). No drawing was found that the extraction keeps in two pieces, and none of the changes to the circuit above freed every sample, so the benches pay for the fallback. `dc` now takes the light load from the first point of its load sweep instead of an `op` of its own, so a sample that falls back does so once and not twice: on one such sample the bench took 38 s instead of about 75 s, with the same figures to 10 uV.

## Fourth round: one device a drawn transistor

The sign-off now simulates Magic's netlists with each drawn transistor's fingers merged into one device (design note on simulation time). MCB is then one device of 16 fingers, as in the schematic, and the 16 samples of `dc` that had fallen back in the CI run at d5585ee found their operating points without the transient, in 2 to 4 s each. 3 of the 40 samples at tt still fall back, and `loop` still falls back on 4 of its 10 operating points at tt, ff_cold and ff_hot, so the 40 us fallback stays in the benches.

