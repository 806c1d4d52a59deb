* Regulator top level
* ldo_core holds the blocks and their joins, as the macro draws them. Its inner nets are ports, so that
* ldo_open can hang the estimated wire loads on them. ldo_open brings out the two loop breaks: PASSOUT is
* the pass drain alone, with Cc1 on the VOUT side, so every loop crosses it, and SENSE is the divider top.
* cextra adds capacitance at EAOUT and FB, for the margin that layout must leave (0 in the product).
* ldo is the macro: the core with both breaks tied to VOUT and no estimated loads, since its drawn and
* extracted layout brings the real ones.
.subckt ldo_core VIN VSS VREF IBIAS EN VOUT READY PASSOUT SENSE FB EAOUT GATE SS HOLD_N ISENSE VB RAIL FWD PG
XBIAS VIN IBIAS ldo_bias
XEA VIN VSS IBIAS VREF FB EAOUT SS ldo_ea
XGAIN VIN VSS IBIAS EAOUT GATE HOLD_N RAIL VB ldo_gain
XPASS VIN VSS GATE PASSOUT VOUT ISENSE VB ldo_pass
XDIV SENSE FB VSS FWD ldo_divider
XCOUT VOUT VSS ldo_cout
XEN VIN VSS EN IBIAS VREF SS HOLD_N GATE EAOUT VOUT READY RAIL VB FWD PG ldo_enable
XLIM VIN VSS IBIAS EAOUT ISENSE ldo_limit
XREV VIN VSS VOUT GATE VB RAIL FWD ldo_reverse
XRDY VIN VSS IBIAS VREF VOUT FWD PG ldo_ready
.ends ldo_core

.subckt ldo_open VIN VSS VREF IBIAS EN VOUT READY PASSOUT SENSE cextra=0
XCORE VIN VSS VREF IBIAS EN VOUT READY PASSOUT SENSE FB EAOUT GATE SS HOLD_N ISENSE VB RAIL FWD PG ldo_core

* ESTIMATED WIRE LOADS
* The runs between blocks, at least what the extracted macro puts on each net beyond the blocks'
* own wiring (notes on the runs outside CI). The drawn blocks bring their own wiring. VB, RAIL,
* FWD and PG are estimated from their track lengths and not yet compared with the extraction.
XWBIAS IBIAS VSS cparasitic c=60f    ; bias line along both rows
XWFB FB VSS cparasitic c={20f+cextra}   ; divider to EA input
XWEAOUT EAOUT VSS cparasitic c={60f+cextra}   ; EA output to the gain stage, the limit and the enable block
XWGATE GATE VSS cparasitic c=60f   ; gate track from the gain stage to the pass block and the hold
XWOUT VOUT VSS cparasitic c=250f    ; output track from the pass block to the capacitor array and the divider
XWSS SS VSS cparasitic c=50f       ; soft-start ramp to the EA
XWHOLD HOLD_N VSS cparasitic c=50f  ; hold line to the gain stage
XWEN EN VSS cparasitic c=20f
XWREADY READY VSS cparasitic c=20f
XWISENSE ISENSE VSS cparasitic c=60f   ; sense drain from the pass block to the limit
XWVB VB VSS cparasitic c=150f       ; well node from the reverse block to the pass, gain and enable blocks
XWRAIL RAIL VSS cparasitic c=100f    ; local rail from the reverse block to the gain stage and the hold
XWFWD FWD VSS cparasitic c=100f      ; flag across row B, from the divider to the enable block
XWPG PG VSS cparasitic c=40f        ; READY comparator to its neighbour, the enable block
.ends ldo_open

.subckt ldo VIN VSS VREF IBIAS EN VOUT READY
XCORE VIN VSS VREF IBIAS EN VOUT READY VOUT VOUT FB EAOUT GATE SS HOLD_N ISENSE VB RAIL FWD PG ldo_core
.ends ldo
