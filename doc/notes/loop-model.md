# Loop model

The loop model (`model/`) is a small-signal nodal model of the regulator with six nodes (FB, EAOUT, the EA's shunt node, GATE, the node between Cc1 and Rz, OUT) and one internal node for the mirror doublet. Its parameters are never typed in. The command bench `model` simulates each block at the corner that signoff hands it, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so with the core drawn it reads the extracted EA, gain stage and divider. Every figure it prints is named `model_*`, and the same command runs the whole regulator on the same netlist for the `transistor_*` figures beside them.

## How the parameters are taken

- Static output. The decks `ea_dc`, `gain_dc`, `pass_dc` and `divider` give the DC transfer of each block with its real neighbours as loads. The loop is solved backwards from the load: the gate voltage that the pass device needs for the load and divider current, the EA output that gives that gate voltage, and the FB voltage at which the EA gives that output. The output is then (VREF + offset)/beta. The systematic offset at FB is 10 to 30 uV at every corner.
- Small signal. Each block is held at that operating point by sources at its ports, and one port at a time is driven in AC. Conductances are read at 10 Hz and capacitances at 100 kHz, where every block is still quasi-static. Two parts need a fit. The EA output admittance is fitted to the shunt branch, with the shunt node's own capacitance lumped, because the one-port fixes only three of its four elements. The EA transconductance is fitted to the mirror doublet up to 10 MHz, where it stays within 5 to 7 % of a single doublet.
- Noise. Each block's `.noise` is referred to its input (the EA's to FB, the gain stage's to EAOUT, the pass device's to GATE), with the output fed through a choke so that it stays open in AC. The divider gives its open-circuit noise at FB.
- Wires. The estimated wire loads between blocks are read from the top level and placed at the block that drives each wire.

## Agreement with the transistors

From `signoff sim signoff/ldo.toml model` on the extracted core. Margins are in degrees (model / transistors), PSRR at 10 kHz and 5 mA in dB.

| Corner | Outer, 50 uA | Every loop, 50 uA | Outer, 5 mA | Every loop, 5 mA | PSRR | error_mv |
|---|---|---|---|---|---|---|
| tt | 58.3 / 58.5 | 58.4 / 57.8 | 98.4 / 99.1 | 64.1 / 63.5 | 63.3 / 65.0 | 0.00008 |
| ss_hot | 55.4 / 55.5 | 58.3 / 57.9 | 95.5 / 96.0 | 66.6 / 66.0 | 58.9 / 59.9 | 0.00006 |
| ss_cold | 63.6 / 63.7 | 56.4 / 55.8 | 109.1 / 109.6 | 59.5 / 58.5 | 63.3 / 65.4 | 0.00005 |
| ff_cold | 59.9 / 60.2 | 58.9 / 58.1 | 97.0 / 97.9 | 63.1 / 62.8 | 65.9 / 68.5 | 0.00014 |
| ff_hot | 53.4 / 53.5 | 59.3 / 58.7 | 85.9 / 86.4 | 69.5 / 69.4 | 62.2 / 63.7 | 0.00007 |

- The static output agrees to a fraction of a microvolt, because the model solves the same block curves that the whole circuit settles on. The row's 3 mV is far away.
- The margins agree within 1.1 degrees, and the outer crossover within 2 %.
- The model's PSRR is 1.0 to 2.6 dB lower than the transistors'. The model is pessimistic there, so it can be used to look for the worst supply case, but the datasheet's PSRR figures come from the `psrr` bench.
- The output noise at 100 kHz is 81 to 136 nV/rtHz in the model. The bias diode M1 is in every block's deck, so its noise is counted once in the EA and once in the gain stage, as if the two were uncorrelated. Rz's own noise is not included.

## Faults found while building it

- `measure.margins.crossings` read a loop gain with two right-half-plane open-loop poles and no encirclement of -1 as a margin of 305 degrees. It now refuses any margin above 180 degrees.
- Under the planted fault with Cf2 across the lower resistor, `measure/loop_post.py` stopped at the divider fit and voided every loop figure, so `phase_margin` read as unmeasured. The post script now leaves out only the doublet figures when the divider shows no lead, and both faults are caught by `phase_margin` at ss_cold (25.4 and 23.9 degrees).
- Without a capacitor across Rf2, the coupling from OUT to FB reads as a few fF below zero, because the rhigh chain's distributed capacitance delays it. `cf2` may therefore have either sign.
- Two layout builds at once failed at random in the kit's PCell library, which writes a preprocessed module under a fixed name in the temporary folder and deletes it after import. `layout/pcell.py` now gives each PCell call its own temporary folder.
