* tt
.lib /x/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /x/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /x/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /x/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
