LDO pass device in shutdown: its leakage with the gate held at VIN and the output discharged
.include ../ip/ldo.spice

* In shutdown the gate hold ties the pass gate to VIN and the discharge device keeps VOUT near 0 V,
* so the pass device leaks from VIN into the output node and on through the discharge device to VSS.
VSUP VIN 0 {vdd}   ; set to each end of the supply range in turn below
VOUTSRC VOUT 0 0
XPASS VIN 0 VIN VOUT VOUT 0 VIN ldo_pass

.control
set num_threads=1
foreach supply 2.7 3.6
  alter VSUP dc=$supply
  op
  let leak = -i(VSUP)*1e6
  echo "pass_leak_ua = $&leak"
end
.endc
.end
