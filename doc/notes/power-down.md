# Power-down and wake-up

The top level is `ldo VIN VSS VREF IBIAS EN VOUT READY`. EN is a VIN-domain input that 1.2 V logic can drive, and an open pin means off. READY is a VIN-domain push-pull output. All of the mode lives in `ip/ldo_enable.spice` except two hooks in the drawn blocks: the soft-start input M2B of the error amplifier (design note on the soft-start input) and the HOLD_N port of the gain stage (design note on the output without bias current). `ldo_enable` is a schematic; the estimated loads of its wires (SS, HOLD_N, EN, READY) are in `ldo_open`.

## How it works

- **Receiver.** MI (1 um by 1.4 um) sinks against the PMOS load MLA1/MLA2 (0.5 to 1.8 uA); its trip sets the on threshold. Once on, MIS switches MI2 in beside MI, so EN must fall further to turn off: the hysteresis costs no current while EN is low. Six long NMOS in series (MPD1 to MPD6) pull an open EN low.
- **EN filter and latch.** EN low must persist for the time a bias copy takes to charge CF to VREF before the shutdown latch sets, and the latch makes the off a full one (design note on the EN filter). SD, the latch output, drives the bias cut, the wake-up delay and READY.
- **Bias cut.** MBC lifts the bias line to VIN while SD is high. The external sink's current then flows through MBC, and every mirror of the core is off.
- **Wake-up delay.** DLY charges 1 pF with 0.25 uA (one eighth of a mirror unit) and keeps the hold on after EN rises until DLY passes the trip of MNL: 7.2 to 7.7 us at tt (the `wakeup` bench's waveforms, 2.7 and 3.6 V). With EN tied to VIN, a supply that is still ramping therefore cannot pull the output up when the hold lets go.
- **Hold.** While HOLD is high, MGH ties the pass gate to VIN, MHN pulls HOLD_N low (the gain stage's own M13 joins), MEA ties EAOUT to VSS so that M6 is off (DR21), MDIS discharges the output, and MSR empties the soft-start capacitor. HOLD has 150 fF to VIN (XCH), so it follows a supply ramp while the logic has no supply yet (DR22).
- **Soft-start.** MSC charges 4 pF with 0.25 uA, so SS passes VREF about 8 us after the hold lets go at 2 uA of bias, and about 10.7 us at 1.5 uA (DR23). SS drives M2B, a third input device of the error amplifier, and the amplifier follows the lower of SS and VREF. At tt the output steps to about 0.4 V within 0.3 us of the hold's release and then follows SS to within 1 % about 8.7 us later (`wakeup.png` in the datasheet); the cause of the first step was not looked into, and no row is near its limit there.
- **READY.** A copy of the EA input pair compares SS with VREF at the pair's current density, and CB falls once the SS side carries less than 1/32 of the tail, where M2B has handed over to M2. READY therefore marks the end of the soft-start, not a window on the output: an untrimmed comparator on a 1 % window would have only 5 mV at FB against up to 3.4 mV of EA offset. READY is forced low while HOLD is high.

## Figures

All from the `signoff run signoff/ldo.toml` of the extracted core (`ldo_ea`, `ldo_gain` and `ldo_divider` extracted, `ldo_enable` and the other blocks as schematics), at the five corners and both supply ends. The datasheet gives each row with its minimum, typical and maximum.

| Row | Worst | Limit |
|---|---|---|
| `en_on_threshold` | 0.919 V (ss_cold, 3.6 V) | at most 1.0 V |
| `en_off_threshold` | 0.460 V (ff_hot, 2.7 V) | at least 0.4 V |
| `en_hysteresis` | 115.9 mV (ff_cold, 2.7 V) | at least 50 mV |
| `en_input_current` | 0.738 uA (ff_cold, EN at 3.6 V) | at most 1 uA |
| `shutdown_current` | 0.082 uA (ff_hot, 3.6 V) | at most 1 uA |
| `discharge_time` | 0.76 us (ss_hot, 2.7 V) | at most 10 us |
| `wakeup_settling` | 18.86 us (ss_hot, 3.6 V) | at most 25 us |
| `wakeup_peak` | 1.2008 V (ss_cold, 3.6 V) | at most 1.26 V |
| `ready_error` | 0.053 % (ss_cold, 3.6 V) | at most 1 % |
| `ready_delay` | 21.03 us (ss_hot, 3.6 V) | at most 30 us |
| `ready_fall` | 0.63 us (ss_hot, 2.7 V) | at most 1 us |
| `mode_change_peak` | 1.2008 V (ss_cold, 3.6 V) | at most 1.26 V |
| `off_during_ramp` | 0.093 V (ss_hot, 3.6 V) | at most 0.1 V |
| `off_during_fast_ramp` | 0.094 V (ss_hot, 3.6 V) | at most 0.2 V |
| `fast_ramp_peak` | 1.2008 V (ss_cold, 3.6 V) | at most 1.4 V |
| `dip_recovery_peak` | 1.326 V (ff_hot, 3.6 V) | at most 1.4 V |

The wake-up and the READY delay are longest at ss_hot, where `wakeup_settling` keeps 6.1 us and `ready_delay` 9.0 us of room.

**Cost of the mode in regulation.** A copy of the project with `XEN` removed from `ldo_open`, SS tied to VIN through 1 ohm and READY to VSS through 1 Mohm, was run beside the product with `signoff sim signoff/ldo.toml loop iq` on the extracted core, while the soft-start capacitor was still 5 pF (it does not enter regulation, since SS sits at VIN). At tt the ground current rises from 77.43 to 78.59 uA (1.16 uA, the EN pull-down included, since the benches tie EN to VIN). Over the five corners, five loads and both loop breaks (50 margins), the mode lowers the margin by 0.010 to 0.059 deg (most at ss_cold, every loop, 5 mA), against the 1 deg it may cost. The worst margin is 51.93 deg with the mode and 51.96 deg without (ff_hot, outer loop, 50 uA).

## Failures on the way

The first four were met on the schematic while the block was designed, and only the figure given for the third was kept; for the others what is written is the cause and the fix. The fifth was found by `make bias_range` on the extracted core.

- **The logic in weak inversion during a supply ramp.** With EN low and VIN ramping from 0 V, the inverters have no defined output below about 0.7 V of VIN, and the first cut let HOLD float low for long enough that the pass device and Cc1 lifted the output on the ramp. Fix: the hold's nodes are tied by capacitance to the rail they must follow at power-up (XCX from X to VIN, XCH from HOLD to VIN, XCDB from DLYB to VIN), and MDR resets DLY from X, which holds before the inverters work. MDR now takes SD, which XCSD ties to VIN on the ramp in the same way. `off_during_ramp` and `off_during_fast_ramp` judge it.
- **The receiver node X stalling.** The load of X is long-channel so that the receiver draws well under 1 uA, which makes X slow, and in the first cut X stalled near its trip point as EN crossed the threshold. Fix: positive feedback through MIS and MI2, with MIS between X and MI2 so that switching it dumps no charge into X, and XCON to set the pace of the snap. `enable` judges the thresholds and hysteresis with slow EN ramps.
- **A floating comparator in shutdown.** The end-of-soft-start copy loses its tail current when the bias line is cut, CB floated to mid-supply and the READY path drew 15.7 uA from VIN in shutdown, against the 1 uA of `shutdown_current`. Fix: MCBR ties CB to VSS while the block is off, and MNRR and MPR1 hold NR while the hold is on.
- **ngspice time-step failures.** The receiver's regenerative snap had no capacitance of its own at ON, and some runs stopped with "timestep too small" as EN crossed the trip. Fix: XCON (37.5 fF of cap_cmim at ON), which also keeps a glitch of a few nanoseconds on EN from reaching the hold.
- **Start-up at the low end of the bias range.** With a 5 pF soft-start capacitor (10 us to VREF at 2 uA), `make bias_range` found `startup_settling` missed at ss_hot with 1.5 uA of bias: in order 2 (VREF and the bias rising with the supply) the output was 1.1842 V at 30 us, 1.32 % low, at 50 uA and 5 mA. The soft-start current is a copy of the bias current, so at 1.5 uA both the wake-up delay and the soft-start take a third longer, and the delay only starts once the rising supply has passed the on threshold. Fix: 4 pF (51.6 um square). `signoff sim signoff/ldo.toml startup --corner ss_hot --at ibias=1.5u` then gave 0.0039 % at 30 us, and a start-up peak of 1.2345 V.

## Fast supply edges and the bias range

The return from a supply dip is mended in the gain stage (design note on the supply dip). The 1 us ramp from 0 V is mended by this block: the hold keeps the pass gate at VIN until the wake-up delay has run out, which with EN tied to VIN is after the supply has arrived, and then the soft-start lifts the output from zero. `fast_ramp_peak` went from 1.70 V (tt) and 1.88 V (ff_hot) on the extracted core without the mode to 1.2008 V at worst, within a millivolt of the regulated output. The bias range is in the design note on the bias-current tolerance.
