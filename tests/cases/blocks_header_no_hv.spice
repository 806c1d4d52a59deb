* tt
.lib /x/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /x/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
