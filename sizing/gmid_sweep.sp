gm/ID sweep of sg13_hv_nmos and sg13_hv_pmos, corner @CORNER@
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib @MOSLIB@
.temp @TEMP@

* BIAS
* The PMOS gate follows the NMOS gate with opposite sign, so one sweep covers both.
vgn gn 0 0
egp gp 0 gn 0 -1
vdn dn 0 @VDS@
vdp dp 0 -@VDS@

* DEVICES
@DEVICES@

.control
set num_threads=1
@SAVES@
dc vgn @VGS_START@ @VGS_STOP@ @VGS_STEP@
set wr_singlescale
set wr_vecnames
wrdata @OUTPUT@ all
.endc

.end
