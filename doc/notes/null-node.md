# Node named NULL

## Failure

The first netlist with the nulling resistor gave -3 degrees at 5 mA on the every-loop break at tt (`signoff sim signoff/ldo.toml loop --corner tt`), far from any hand estimate.

## Cause

The node between Cc1 and Rz was named NULL. ngspice takes the node names 0, GND and NULL as ground, so Cc1 went from the gate to ground and the Miller loop was lost.

## Fix

The node is now CZ. With it the every-loop margin at tt on the schematic is 59.3 to 67.1 degrees over the five loads. New node names in `ip/` avoid the reserved names.
