* tt, laid out as signoff writes $SIGNOFF_HEADER; the kit's .spiceinit puts the models on the sourcepath
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.option seed=1
.temp 25
.param vdd=1.2
