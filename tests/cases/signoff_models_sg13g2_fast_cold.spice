.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
