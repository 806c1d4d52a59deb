# Whole macro

`layout/ldo.py` places the eight drawn blocks and joins them, and `layout/lef.py` writes the macro's LEF from the GDS. Both run in `make layout`, after the block scripts. The macro is judged in `signoff/ldo_macro.toml` (kind analog, cell `ldo` with its LEF): DRC, LVS, LEF and extraction of the whole, and four rows on the extracted macro at every corner.

## Floorplan

The blocks stand in two rows with one routing channel between them. Row A, below the channel, holds the output capacitor and the pass block, with their pins on their top edges. Row B, above it, holds the divider, the EA, the gain stage, the limit, the bias cell and the enable block, with their pins on their bottom edges. Every block script draws each of its ports as a Metal2 or Metal3 pin that ends on that edge, so the top level never routes over a block.

- Each net has one horizontal Metal4 track in the channel. The nets that both rows reach (VOUT, VSS, VIN, GATE, ISENSE) take the lowest tracks, so that row A's wires stay short.
- Each pin joins its track with one straight vertical wire, Metal2 from row A and Metal3 from row B, with a via array where it meets its track. A row A pin on Metal3 steps down to Metal2 inside a pad just past the edge, and a row B pin on Metal2 steps up the same way. The script stops with an error if two Metal3 pieces of different nets come within 0.3 um of each other in the channel.
- VIN, VSS and VOUT have 20 um tracks and 20 um pins on the pass block and the capacitor array, since a shorted output draws up to 20 mA. We size thin metal at 1 mA per um of width; that is our own conservative figure, not one taken from the kit's documents.
- The seven ports of `ldo` are Metal4 pins at the right edge, each the end of its track.

The port order of every block and the net of each port are read from `ip/ldo.spice` and the block netlists, so the top level joins exactly what `ldo_core` joins, and LVS of the macro checks it.

## Pins and LEF

The macro is 758.3 um by 546.7 um (0.415 mm2). Every port is a 4 um long Metal4 pin at the right edge.

| Port | Metal | Place (um, from the lower left corner) | Width (um) |
|---|---|---|---|
| READY | Metal4 | x 754.3 to 758.3, y 341.4 to 342.4 | 1.0 |
| EN | Metal4 | x 754.3 to 758.3, y 339.2 to 340.2 | 1.0 |
| VREF | Metal4 | x 754.3 to 758.3, y 337.0 to 338.0 | 1.0 |
| IBIAS | Metal4 | x 754.3 to 758.3, y 334.8 to 335.8 | 1.0 |
| VIN | Metal4 | x 754.3 to 758.3, y 300.4 to 320.4 | 20.0 |
| VSS | Metal4 | x 754.3 to 758.3, y 279.2 to 299.2 | 20.0 |
| VOUT | Metal4 | x 754.3 to 758.3, y 258.0 to 278.0 | 20.0 |

`layout/lef.py` writes the outline, each port as a PIN on the metal of its pin shape, and one OBS rectangle on each metal that covers every shape of that metal except the pins. Its tests (`tests/test_lef.py`) check a known block, the obstruction that stops where a pin begins, and that a port without a pin shape, an unknown port, an origin off the corner and a missing or garbled file all fail.

## Schematic of the macro

LVS of the macro compares it with `ldo`, which must hold no estimated wire load, since signoff refuses the `cparasitic` elements as ideal. The top level is therefore split: `ldo_core` holds the blocks and their joins, `ldo_open` adds the estimated loads between blocks and the two loop breaks, and `ldo` is `ldo_core` with both breaks tied to VOUT. The benches that break the loop (`loop`, `inner_step`) and the loop model's block decks carry the estimates. Every other bench of `signoff/ldo.toml` simulates the extracted leaves joined by plain nodes, and the four rows of `signoff/ldo_macro.toml` simulate the real joins.

## Step sizes of the long benches

With every block drawn, the extracted core carries about 350 devices instead of about 240, and the six longest transients took most of the CI run. Their print step also capped the time step (ngspice takes the smaller of the step and a fiftieth of the run), at 2 to 10 ns where the fastest edge of the bench is 100 ns to 1 us. We set the step to what each bench's edges need and compared every row at tt, ss_hot and ff_cold on the same netlists (every block drawn, before the macro's own checks).

| Bench | Step before, after | CPU time before, after (three corners) | Row, before and after |
|---|---|---|---|
| `fast_ramp` | 2 ns, 10 ns | 299 s, 86 s (tt only) | `fast_ramp_peak` 1.20042 V, 1.20042 V (tt) |
| `startup` | 10 ns, 40 ns | 895 s, 290 s | `startup_peak` 1.29353 V, 1.29240 V; `startup_settling` 0.00542 %, 0.00533 % |
| `wakeup` | 10 ns, 40 ns | 611 s, 225 s | `wakeup_settling` 18.599 us, 18.588 us; `ready_delay` 26.756 us, 26.755 us |
| `limit` | 10 ns, 20 ns | 695 s, 366 s | `limit_onset` 10.1734 mA both; `short_recovery_peak` 1.26868 V, 1.26876 V |
| `supply_dip` | 10 ns, 40 ns | 382 s, 131 s | `dip_recovery_peak` 1.3140 V, 1.3149 V |
| `line_step` | 10 ns, 20 ns | 260 s, 137 s | `line_transient` 95.98 mV, 96.18 mV |

No row moved by more than 1.1 mV or 0.1 us, and the peaks that moved up are the ones judged against a maximum. The EN benches (`en_glitch`, `mode_change`, `shutdown`, `enable`) keep their steps, since a 200 ns pulse with 10 ns edges sets them.

## Failures and fixes

- The first macro failed the project's rule script on M3.f: the Via2 pad where a 20 um Metal3 pin of the capacitor array steps down to Metal2 sat 0.355 um beyond the pin's end, against 0.6 um beside a wide line. The pin metal now runs on over the pad, so the two are one shape.
- The block scripts each had their own layer table and via helpers (DR20). `layout/draw.py` now holds the layer numbers, the via, pin and placement helpers and the transistor placement class, and the three older scripts were rewritten on it. The gain stage's script gives the same GDS as before, and the EA and the divider gained only their edge pins.
- The first macro failed the kit's DRC on V3.b: a VSS pin of row B landed on the VSS track right over the landing of the pass block's VSS pin, and the two Via3 arrays, on different grids, put cuts 0.2 um apart. The top level now lands one Via3 array where two wires of a net meet on its track, since their Metal3 is one shape there anyway, and stops with an error where two landings of a net come within 0.5 um without touching.
- In the first full run with every block drawn, the planted fault `cf2_across_lower_resistor` no longer applied, because its patch still named the divider script's own helpers, which the shared module had replaced. The patch now follows the script, and since the stack that joined the OUT pin's Metal3 run to the OUT track moves with the fault, the patch adds a Via2 of its own there, so that LVS still matches and `phase_margin` is what catches it.
- With every block drawn, `startup` stopped with a timestep too small at ff_cold, 3.3 V, 17.8 us into the run with VREF 15 us late (50 uA), at steps of 40 ns and of 20 ns alike, while 10 ns went through. The bench now sets `rshunt=1e12`, as `dc` does, and runs at 40 ns; the peaks at the five corners are within 0.1 mV of the runs without it, and 1.1 mV below the 10 ns run at ff_cold.
- The schematic run of every row bench (README, schematic column) stopped the same way in `shutdown` at ff_cold, 3.6 V, 0.45 us after EN fell, with the schematic of the enable block as it stands after the sizes its layout needed (design note on the enable layout). The extracted run of that case goes through, so no gate fails, but the three rows of that bench have no schematic figure for that case. We did not look further into it.
- `off_during_ramp` reads 0.0999 V at ss_hot, 3.6 V on the extracted core with every block drawn, against 0.1 V. The enable block's sizes were chosen on a core with the pass device and the capacitor array as schematics, where it read 0.0967 V. The row is met, but only by 0.15 mV. Three changes were tried at ss_hot, 3.6 V on the extracted core with every block drawn, and withdrawn:

  | Change | `off_during_ramp` | `off_during_fast_ramp` | Other rows |
  |---|---|---|---|
  | none | 0.0999 V | 0.0958 V | |
  | MDIS 64 um, 16 fingers | 0.0966 V | 0.0961 V | `startup` at tt (3.3 V) and `mode_change` at ff_cold (2.7 V) stopped with a timestep too small |
  | MDIS 64 um and MGH 64 um | 0.1047 V | 0.0996 V | not run |
  | MDIS 64 um and MGH 16 um | 0.0996 V | 0.1042 V | not run |

  A larger discharge device gains 3 mV but loads HOLD and brings back the convergence failures that the latch capacitors gave (design note on the enable layout). The gate hold is best at its present 32 um, so the margin stays as it is.
