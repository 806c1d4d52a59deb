# EN filter

## Failure

Only the receiver's own speed filtered EN (findings DR27 and DR31 of the review of the power-down). An EN low pulse turned the regulator fully off from 150 to 200 ns at ff_cold, 200 to 300 ns at tt and 0.5 to 1 us at ss_hot, and in between the response was partial: at ff_cold a 150 ns pulse dipped the output by 26 mV with READY high. A bias-timed filter in series with that receiver would have taken `ready_fall` to 1.0 to 1.2 us at ss_hot and ss_cold, because the receiver alone took about 0.5 us there.

## Design

The receiver is now fast and the filter sets the delay.

- **Receiver.** The load MLA1/MLA2 is 20 um long instead of 100 um and carries 0.5 to 1.8 uA, and MI and MI2 are shortened to match. ON falls 32 to 108 ns after EN crosses 0.6 V. ON no longer acts on the regulator directly.
- **Filter.** While ON is low, MFC (one eighth of a mirror unit, 0.25 uA at 2 uA of bias) charges CF (180 fF). A PMOS comparator, biased by another copy of the bias, compares CF with VREF, and FO rises once CF passes 0.5 V. The time is C VREF / I, so it follows the bias current and the MIM capacitance but no threshold. ON high empties CF and holds FO low.
- **Latch.** FO sets SD, and SD alone cuts the bias line (through RUN), resets DLY and so turns the hold on, and pulls READY low. RD follows ON 60 to 260 ns late and resets the latch, so a set that has resolved lasts long enough to empty DLY. The off that follows is then a full one, with the wake-up delay and the soft-start run from zero. The latch is static and holds with the bias cut, so shutdown draws nothing more.

EN high adds 1.46 uA of ground current at tt (80.05 against 78.59 uA, `iq`), which is the receiver's larger load and the two 0.25 uA copies (not broken down further). Over the five corners, five loads and both loop breaks, the margins move by less than 0.01 deg.

## Attempts

Each was run with `signoff sim signoff/ldo.toml BENCH` on the extracted core. The operating-point check solved the `loop` deck's circuit at the five corners and five loads, and counted the runs where ngspice fell back to a transient operating point.

| Attempt | Figures | Outcome |
|---|---|---|
| Latch reset by ON and HOLD in series, latch leaning to SD high | `en_glitch` 0.022 % and `ready_fall` 0.607 us at worst; `loop` at tt solved with the output at 0.92 V at 50 uA and 500 uA | the loop through SD and the hold left the operating point unsolved, and the transient fallback stopped before the wake-up ended |
| Reset by ON and DLYB | 2 of 25 unsolved: at ss_cold, 1.5 mA, `pf_over_crossover` 0.817 and the margin 53.68 against 61.50 deg | same cause, a shorter loop |
| Reset by RD, latch leaning to SD high | 3 of 25 unsolved (ff_hot, output at 0.99 V) | without the comparator every point solved, so the stepping is taken to have passed through SD high |
| Reset by RD, latch leaning to SD low, FO held low by ON | 75 of 75 solved (five corners, five loads, 2.7 V, 3.3 V and 3.6 V) | kept, with the partial response at ff_cold and 1.5 uA still open (below) |
| The same, with SD buffered by an inverter tripping at 71 % of VIN (XMN2 0.5/5 um, XMP2 4/0.5 um, and a plain inverter to OFF for the DLY reset, READY and XMCBR) | 75 of 75 solved, margins and ground current unchanged; `en_pulse` at ff_cold 556 / 562 ns at 1.5 uA, 431 / 437 ns at 2 uA and 350 / 356 ns at 2.5 uA with no partial response, and no partial response at the five corners at 2 uA; `ready_fall` 0.656 us; `mode_change` aborted with a too small timestep at ss_cold, 3.6 V (55 us) and ff_cold, 2.7 V (42 us) | withdrawn, because `mode_change` could not be measured at two corners and the cause was not found in time |

## Figures

Delays at 2.7 V and 5 mA, read from the internal nodes in a scratch run of the `en_glitch` circuit with EN low for 2 us. The filter is from ON falling to FO rising, and the whole path from EN crossing 0.6 V to READY below half the supply.

| Case | Receiver | Filter | Whole path |
|---|---|---|---|
| ff_cold, 2.5 uA, 3.6 V | 32 ns | 330 ns | 376 ns |
| ff_cold, 2.5 uA | 50 ns | 339 ns | 387 ns |
| tt, 2 uA | 73 ns | 472 ns | 545 ns |
| ss_hot, 2 uA | 108 ns | 524 ns | 648 ns |
| ss_hot, 1.5 uA | 108 ns | 689 ns | 813 ns |

The filter thus keeps at least 330 ns at the fastest case (ff with bcs passives at 2.5 uA), against 250 ns, and the whole path takes at most 0.65 us at the slowest (ss with wcs passives at 2 uA), against 0.85 us.

Rows on the extracted core, `signoff sim signoff/ldo.toml BENCH` at the five corners and both supply ends:

| Row | Worst | Limit |
|---|---|---|
| `en_glitch` | 0.0027 % (ff_cold, 3.6 V) | at most 1 % |
| `en_glitch_ready` | 0.99995 of the supply (ff_cold, 2.7 V) | at least 0.5 |
| `ready_fall` | 0.650 us (ss_hot, 2.7 V) | at most 1 us |
| `mode_change_peak` | 1.2021 V (ff_cold, 3.6 V) | at most 1.26 V |
| `en_on_threshold` | 0.857 V (ss_cold, 3.6 V) | at most 1.0 V |
| `en_off_threshold` | 0.496 V (ff_hot, 2.7 V) | at least 0.4 V |
| `en_hysteresis` | 67.1 mV (ff_cold, 2.7 V) | at least 50 mV |
| `shutdown_current` | 0.082 uA (ff_hot, 3.6 V) | at most 1 uA |

The hysteresis fell from 115.9 mV, because the shorter input devices have a steeper trip. `ready_fall` rose from 0.63 us.

## EN pulse width

The datasheet bench `en_pulse` moves the width of an EN low pulse (1 kohm, 10 ns edges, 5 mA) over a grid from 50 ns to 2 us and then halves the step down to 6 ns. It prints the longest width that leaves the output within 1 % with READY high, and the shortest that gives a full off: READY low, the output below 0.1 V, and a wake-up back within 1 % with READY high. Every width tried is judged, and a response that is neither is counted as partial. Each corner runs at its own supply.

Widths of the EN low pulse at the source, on the extracted core (`signoff sim signoff/ldo.toml en_pulse`, and `--at ibias=1.5u,2.5u`):

| Corner | Supply | 1.5 uA, ignored / off | 2 uA, ignored / off | 2.5 uA, ignored / off |
|---|---|---|---|---|
| tt | 3.3 V | 643 / 650 ns | 500 / 506 ns | 412 / 418 ns |
| ss_hot | 2.7 V | 775 / 781 ns | 612 / 618 ns | 512 / 518 ns |
| ss_cold | 2.7 V | 687 / 693 ns | 537 / 543 ns | 443 / 450 ns |
| ff_cold | 3.6 V | 550 / 575 ns, partial at 562 ns | 431 / 437 ns | 350 / 356 ns |
| ff_hot | 2.7 V | 643 / 650 ns | 506 / 512 ns | 418 / 425 ns |

At the crossings of the ranges (`signoff sim sweeps/crossings.toml en_pulse`), ff transistors with wcs passives at 2.5 uA and the rest at 2 uA, no width gave a partial response:

| Crossing | Bias | Ignored / off |
|---|---|---|
| ffw_cold_lo, ffw_cold_hi | 2.5 uA | 431 / 437 ns, 412 / 418 ns |
| ffw_hot_lo, ffw_hot_hi | 2.5 uA | 493 / 500 ns, 468 / 475 ns |
| ssb_cold_lo, ssb_cold_hi | 2 uA | 450 / 456 ns, 431 / 437 ns |
| ssb_hot_lo, ssb_hot_hi | 2 uA | 518 / 525 ns, 487 / 493 ns |
| sf_cold, sf_hot | 2 uA | 487 / 493 ns, 556 / 562 ns |
| fs_cold, fs_hot | 2 uA | 487 / 493 ns, 556 / 562 ns |

## Open finding

At ff_cold with 1.5 uA of bias, a 562 ns pulse gave a partial response: READY fell to 5 % of the supply and the output dipped by 24 mV (to 1.1768 V), with no full off. It is the only partial response among the widths tried. A scratch run of the same case with the internal nodes saved gave the same response (the output down to 1.1816 V). FO only reached 1.53 V before ON returned and XMFO cleared it. SD then stopped at 1.83 V, about half the supply, and fell back, but RUN fell to 0.26 V and cut the bias for a moment, while DLY only fell to 2.49 V, so the hold never came. The latch leans towards SD low and so regenerates slowly in the set direction, and it stayed near its balance point long enough for the inverter to RUN to act on it. The balance point of the latch is at 57 % of VIN (2.06 V at ff_cold and 3.6 V, 1.44 V at ss_cold and 2.7 V, from a DC sweep with the loop opened), so SD stopped just below it, and every load of SD has a lower trip. A buffer on SD that trips at 71 % of VIN removed the partial response (see the attempts), but the `mode_change` transient then failed to converge at two corners, so it was withdrawn. The remaining candidates are a latch that regenerates fast in both directions, with the lean that the operating point needs taken from the reset side, or the same buffer with the convergence failure understood first. Either must pass the operating-point check and `mode_change` again.
