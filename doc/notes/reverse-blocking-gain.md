# Gain stage on the reverse-blocking rail

## Design

The regulator blocks reverse current with a block of its own, which makes two nodes for the gain stage: VB, the higher of VIN and VOUT, and RAIL, joined to VIN by one PMOS switch that opens when VOUT is above VIN. In reverse, VIN may sit at 0 V while the pass gate is pulled up to VB (about 1.2 V). A PMOS pull-up of the gate with its source on VIN would then conduct from GATE into VIN through its channel, and through its drain-to-well diode as well. Every pull-up of the gate therefore hangs from RAIL, and every PMOS well of `ldo_gain` is on VB.

The block has two new ports at the end, `.subckt ldo_gain VIN VSS PBIAS IN OUT HOLD_N RAIL VB`.

| Device | Role | Source | Well |
|---|---|---|---|
| M7 | gate load | RAIL | VB |
| M18 | diode of M7 | RAIL | VB |
| M13 | gate hold | RAIL | VB |
| M11 | HOLD_N pull-up | VIN | VB |
| M15 | slope detector reference | VIN | VB |

M18 must share M7's rail. M7 mirrors it, so with M18 on VIN the drop across the switch would come straight off M7's gate drive and M7's current would follow it. M11 and M15 drive HOLD_N and NREF, not the gate, and keep their sources on VIN. One NWell on VB serves every PMOS, because VB sits within a few mV of VIN in regulation, and in reverse VIN is below VB, so the sources of M11 and M15 see no forward diode. Sizes, Cd and the NMOS are unchanged.

The block's testbench `bench/gain_stage.sp` ties RAIL and VB to VIN, as in regulation with the switch closed.

## Layout

`layout/ldo_gain.py` now draws the PMOS row as M13, M7, M18, M11, M15 and the NMOS row as M6, M12B, M12A, M17, M16.

- M18 sits beside M7, so the two devices of the mirror share a short piece of RAIL. M15 stays over M16 at the end of both rows, so NREF still drops straight down on Metal2.
- One Metal1 source bus runs above the PMOS row, parted between M18 and M11: RAIL on the left, VIN on the right. RAIL also carries a Metal2 strap, 3 um wide, with a 3 by 2 Via1 array on every source strip.
- The ntap along the whole row, above the strap, is VB.
- PLOAD runs on Metal4 along the channel from M17's drains past M18 to M7's gate and down to Cd. M18's drain and gate bar meet on Metal2 and climb to Metal4 inside the device, clear of HOLD_N in the channel.
- The gates of M12A and M12B reach VIN where the VIN pin crosses M12A. The two Metal3 risers to the old VIN bus are gone.

The block is 165.3 um by 57.6 um (166.3 um by 54.8 um before). Every port is a Metal3 pin on the bottom edge, 2 um deep. Positions are the pin centres from the block's left edge.

| Port | Centre | Width |
|---|---|---|
| HOLD_N | 0.3 um | 0.6 um |
| IN | 8.0 um | 0.6 um |
| VSS | 12.1 um | 1.2 um |
| OUT | 16.98 um | 0.6 um |
| VB | 21.5 um | 1.2 um |
| RAIL | 96.33 um | 2.0 um |
| PBIAS | 111.5 um | 0.6 um |
| VIN | 121.5 um | 2.0 um |

VB reaches its pin on Metal4 down the left of the block, where VIN used to. RAIL leaves the strap between M7 and M18, and VIN leaves its bus over M11, both on Metal3 right of Cd.

### Drop on the RAIL strap

M7 carries 20 uA in regulation and up to a few hundred uA on fast supply edges. The drop between the sources of M18 and M7 was estimated by hand as a resistor ladder (Metal1 bus, Metal2 strap and the Via1 arrays at each source, fed at the RAIL pin), with the kit's high-end sheet resistances (Metal1 135 mohm/sq, Metal2 103 mohm/sq) and 20 ohm a via.

| M7 current | M18 to the mean of M7's sources | M18 to M7's farthest source |
|---|---|---|
| 20 uA | 0.03 mV | 0.03 mV |
| 300 uA | 0.47 mV | 0.52 mV |

The block's extraction is capacitance only, so no simulation sees this drop.

## Results

`signoff run signoff/ldo_gain.toml` gives SIGNOFF PASS: DRC and LVS clean for `ldo_gain` and `ldo_bias`, and both rows met on the extracted block. The schematic column is from `signoff sim signoff/ldo_gain.toml gain_stage --schematic` at the same corners. The rule script (`layout/rules.py`) passes, with N+ Activ at most 3.45 um from a substrate tie. Extraction finds 303 fF of wiring.

| Corner | `gain_stage_gain`, schematic | `gain_stage_gain`, extracted |
|---|---|---|
| tt | 51.27 dB | 51.32 dB |
| ss_hot | 50.25 dB | 50.25 dB |
| ss_cold | 50.83 dB | 50.83 dB |
| ff_cold | 50.27 dB | 50.43 dB |
| ff_hot | 50.43 dB | 50.43 dB |

`gain_stage_gain_light` (OUT 0.437 V under VIN, judged at ff_hot) is 48.23 dB on the schematic and 48.25 dB extracted. The floor of both rows is 46 dB. With RAIL and VB on VIN the bench's schematic is the circuit it was before the change.

One reverse operating point was run on the extracted block outside the project's benches, at ff MOS models and 125 C: VIN at 0 V, VB at 1.2 V, OUT fed from 1.2 V through 1 kohm, RAIL left open, IN at 0 V and PBIAS on the drawn bias diode. 0.4 nA flows into VIN. The same deck with RAIL and VB tied to VIN, which is the block before the change, draws 477 uA from OUT into VIN and pulls OUT down to 0.72 V.

## Not run

- Benches of the whole regulator (`signoff/ldo.toml`, `signoff/ldo_macro.toml`). `ip/ldo.spice` and `layout/ldo.py` still join the block by its six old ports and need RAIL and VB from the reverse-blocking block.
- Reverse transients. The reverse case was checked only with the single operating point above.
