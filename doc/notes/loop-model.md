# Loop model

The loop model (`model/`) is a small-signal nodal model of the regulator with six nodes (FB, EAOUT, the EA's shunt node, GATE, the node between Cc1 and Rz, OUT) and one internal node for the mirror doublet. Its parameters are never typed in. The command bench `model` simulates each block at the corner that signoff hands it, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so with the core drawn it reads the extracted EA, gain stage and divider. Every figure it prints is named `model_*`, and the same command runs the whole regulator on the same netlist for the `transistor_*` figures beside them.

## How the parameters are taken

- Static output. The decks `ea_dc`, `gain_dc`, `pass_dc` and `divider` give the DC transfer of each block with its real neighbours as loads. The loop is solved backwards from the load: the gate voltage that the pass device needs for the load and divider current, the EA output that gives that gate voltage, and the FB voltage at which the EA gives that output. The output is then (VREF + offset)/beta. The systematic offset at FB is 10 to 30 uV at every corner.
- Small signal. Each block is held at that operating point by sources at its ports, and one port at a time is driven in AC. Conductances are read at 10 Hz and capacitances at 100 kHz, where every block is still quasi-static. Two parts need a fit. The EA output admittance is fitted to the shunt branch, with the shunt node's own capacitance lumped, because the one-port fixes only three of its four elements. The EA transconductance is fitted to the mirror doublet up to 10 MHz, where it stays within 5 to 7 % of a single doublet.
- Noise. Each block's `.noise` is referred to its input (the EA's to FB, the gain stage's to EAOUT, the pass device's to GATE), with the output fed through a choke so that it stays open in AC. The divider gives its open-circuit noise at FB.
- Wires. The estimated wire loads between blocks are read from the top level and placed at the block that drives each wire.

## Agreement with the transistors

From the `model` bench of the `signoff run signoff/ldo.toml` of `.ci/run` on the extracted core, with the power-down in place (EN tied to VIN), Cf2 at 5 pF and the lagging load gate of the gain stage. Margins are in degrees (model / transistors), PSRR at 10 kHz and 5 mA in dB.

| Corner | Outer, 50 uA | Every loop, 50 uA | Outer, 5 mA | Every loop, 5 mA | PSRR | error_mv |
|---|---|---|---|---|---|---|
| tt | 55.7 / 56.5 | 58.0 / 58.3 | 95.0 / 95.8 | 61.7 / 63.7 | 66.5 / 68.4 | 0.00008 |
| ss_hot | 53.1 / 53.7 | 57.6 / 57.8 | 92.5 / 93.1 | 65.1 / 66.3 | 65.3 / 67.6 | 0.00024 |
| ss_cold | 61.1 / 62.4 | 56.8 / 57.3 | 106.8 / 107.7 | 55.4 / 58.7 | 62.7 / 61.9 | 0.00005 |
| ff_cold | 57.1 / 58.2 | 58.6 / 58.8 | 93.7 / 94.6 | 60.4 / 63.0 | 67.8 / 70.9 | 0.00014 |
| ff_hot | 51.8 / 52.1 | 58.6 / 58.4 | 84.0 / 84.5 | 68.7 / 69.6 | 67.9 / 72.9 | 0.00207 |

- The static output agrees to a few microvolts at most (2.1 uV at ff_hot), because the model solves the same block curves that the whole circuit settles on. The row's 3 mV is far away.
- The margins agree within 3.3 degrees (every loop, 5 mA, ss_cold), and the model reads low at all but one point, so it is pessimistic. The outer crossover agrees within 3.5 %. Before the supply-dip fix of the gain stage and the move of Cf2 to 5 pF, the margins agreed within 1.1 degrees and the crossover within 2 %. A likely cause is the new RC at M7's gate (100 kohm and 1 pF, a pole near 1.6 MHz), which the gain stage's admittances, read at 10 Hz and 100 kHz, do not hold; this has not been traced.
- The model's PSRR at 10 kHz is 5.0 dB lower to 0.8 dB higher than the transistors'. The datasheet's PSRR figures come from the `psrr` bench.
- With the slope detector in place of the RC at M7's gate (design note on the line transient), `signoff sim signoff/ldo.toml model -j 2` on the extracted core gives margins within 0.83 degrees of the transistors' at every corner (outer loop, 5 mA, ff_cold), a static error of 20 uV at most, and a PSRR at 10 kHz and 5 mA 1.9 to 8.2 dB below the transistors'. The closer margins support the RC as the cause of the 3.3 degrees above.
- The output noise at 100 kHz is 85 to 144 nV/rtHz in the model, 1.5 to 2.9 % above the `noise` bench. The bias diode M1 is in every block's deck, so its noise is counted once in the EA and once in the gain stage, as if the two were uncorrelated. Rz's own noise is not included.
- The enable block is not in the model. In regulation it adds nothing to the loop: the soft-start input M2B is off with SS at VIN, and the hold devices are off. With and without `ldo_enable` the transistors' margins differ by 0.06 degrees at most (design note on the power-down).
- At ff_cold the reference deck once stopped on an ngspice warning of a singular matrix at a divider node in the first Newton step of the operating point, which the model's runner takes as a failure. The operating point then came from gmin stepping and was correct. The deck now starts the three outputs at 1.2 V with `.nodeset`, and the warning is gone (`signoff sim signoff/ldo.toml model --corner ff_cold`).

## Faults found while building it

- `measure.margins.crossings` read a loop gain with two right-half-plane open-loop poles and no encirclement of -1 as a margin of 305 degrees. It now refuses any margin above 180 degrees.
- Under the planted fault with Cf2 across the lower resistor, `measure/loop_post.py` stopped at the divider fit and voided every loop figure, so `phase_margin` read as unmeasured. The post script now leaves out only the doublet figures when the divider shows no lead, and both faults are caught by `phase_margin` at ss_cold (25.4 and 23.9 degrees).
- Without a capacitor across Rf2, the coupling from OUT to FB reads as a few fF below zero, because the rhigh chain's distributed capacitance delays it. `cf2` may therefore have either sign.
- Two layout builds at once failed at random in the kit's PCell library, which writes a preprocessed module under a fixed name in the temporary folder and deletes it after import. `layout/pcell.py` now gives each PCell call its own temporary folder.
