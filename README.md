# bog-zero-ldo

bog-zero-ldo is a capacitor-less 1.2 V linear regulator for an always-on domain, on the sg13_hv devices of IHP SG13G2. It runs from 2.7 to 3.6 V, delivers 50 uA to 5 mA, and carries its whole 200 pF output capacitor on chip, from -40 to 125 C. The loop is a PMOS-input error amplifier, a common-source gain stage and a PMOS pass device, closed through a rhigh divider whose upper resistor is bypassed by Cf2. Cc1 across the pass device splits the poles. A shunt branch (Cs in series with the diode M9) at the error-amplifier output cuts its gain to gm2/gm9 near crossover, so only the gate and the output are slow there, and still leaves 60 dB or more of loop gain at 10 kHz for PSRR. The reference (0.5 V) and the 2 uA bias current come from the chip.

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
                        |  +-----------+ +----------+ +----------+  |
                        |      FB    +---------------------+        |
                        +------------+ ldo_divider         +--------+
                                     | Rf2 || Cf2, Rf1     |        |
                                     +---------------------+  +-----+-----+
                                                              | ldo_cout  |
                                                              | 200 pF    |
                                                              +-----------+
```

## Results

Every figure below comes from the schematic (every block as transistors, with estimated wire loads) in one `signoff run signoff/ldo.toml`, verdict SIGNOFF OPEN, over the five corners of the specification. No block is drawn or extracted yet, and the model is not built yet.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output at 50 uA and 5 mA, typical corner (`regulates_tt`) | 1.164 to 1.236 V | 1.2001 V | tt |
| Output at 50 uA and 5 mA, every corner (`regulates`) | 1.164 to 1.236 V | 1.2001 V | ff_hot |
| Output over line, load and 20 mismatch samples (`vout_accuracy`) | 1.164 to 1.236 V | 1.1915 to 1.2110 V | every corner |
| Phase margin, 50 uA to 5 mA (`phase_margin`) | at least 45 deg | 46.1 deg | ss_cold, 50 uA, every-loop break |
| Undershoot, 50 uA to 5 mA in 1 us (`undershoot`) | at most 200 mV | 160.2 mV | ss_hot |
| Settling within 1 % (`load_settling`) | at most 5 us | 3.42 us | ss_hot |
| PSRR at 10 kHz and 5 mA (`psrr`) | at least 40 dB | 60.0 dB | ss_hot, 2.7 V |
| Start-up peak (`startup_peak`) | at most 1.4 V | 1.335 V | ff_hot |
| Start-up error at 30 us (`startup_settling`) | at most 1 % | 0 % (settled to 7 digits) | every corner |
| Ground current (`ground_current`) | at most 120 uA | 76.1 uA | tt |
| Model against transistors (`model_agreement`) | at most 3 mV | not built | |
| Output noise at 100 kHz, stretch (`noise`) | at most 200 nV/rtHz | 128.4 nV/rtHz | ss_hot |
| Phase margin, stretch (`phase_margin_60`) | at least 60 deg | 46.1 deg, missed | ss_cold |
| Miller loop alone, overshoot (own row `inner_loop_overshoot`) | at most 25 % | 9.0 % | ff_hot |
| Start-up with no bias current (own row `startup_no_bias`) | at most 1.4 V | 2.73 V, missed | ff_hot |

The outer loop alone has at least 52.7 degrees at every corner and load. The loop gain at 10 kHz and 5 mA is 60.1 dB at ss_hot. What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | supply | 2.7 to 3.6 V |
| VSS | ground | |
| VREF | input | 0.5 V reference |
| IBIAS | input | 2 uA bias current, sunk from this pin |
| VOUT | output | 1.2 V, 50 uA to 5 mA |

## Set-up and use

The project needs `signoff` (the sign-off command, `signoff help`), ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. The Python packages (numpy, scipy, control, gdstk, matplotlib, pytest) are installed by the Makefile into `.venv` from `requirements.txt`.

| Command | What it does |
|---|---|
| `make` | the main job: gm/ID tables and the sizing script at tt and ss_cold, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make test` | the tests: pytest on the measurement code, then the same sign-off runs |

`.ci/run` installs the system packages it needs, calls `make test` and prints its wall time (53 s on 8 cores in the last run from a clean clone). The planted faults are patches in `tests/faults/` that signoff applies to a copy of the project, and each must fail the row it names. Only a SIGNOFF PASS is signed off. The last run ends SIGNOFF OPEN, because the rows in `signoff/pending` are still open.

## Project layout

| Folder | Contents |
|---|---|
| `ip/` | one hand-written subcircuit a file, and the top level `ldo` |
| `bench/` | ngspice testbenches, one a figure group |
| `sizing/` | gm/ID sweep deck and sizing script |
| `measure/` | phase-margin extraction (post script of `loop`) and the gm/ID lookup |
| `signoff/` | configuration, copied limits files, pending list |
| `tests/` | pytest, with `cases/` for the project's own inputs |
| `doc/` | design review table and design notes |
