Handover between a backup source on the output and the supply
.include ../ip/ldo.spice

.param ibias=2u

* SUPPLY
* VIN rises from 0 to {vdd} in 10 us, stays 50 us and falls to 0 in 10 us
VSUP SUP 0 PWL(0 0 5u 0 15u {vdd} 65u {vdd} 75u 0 90u 0)
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)
RBIAS IBIAS 0 100meg

* ENABLE TIED TO VIN
REN VIN EN 1k

* BACKUP AND LOAD
VBACKUP BACKUP 0 1.2
RBACKUP BACKUP VOUT 10
ILOAD VOUT 0 50u

XDUT VIN 0 VREF IBIAS EN VOUT READY ldo

.control
set num_threads=1
save v(VOUT) v(VIN)
tran 20n 90u
wrdata handover.dat v(VIN) v(VOUT)
meas tran v_low min v(VOUT) from=0 to=90u
meas tran v_high max v(VOUT) from=0 to=90u
echo "handover_v = $&v_low"
echo "handover_v = $&v_high"
.endc
.end
