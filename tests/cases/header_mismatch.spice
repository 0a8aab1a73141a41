* tt sample 3
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerMOShv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ_mismatch
.lib /kit/models/cornerCAP.lib cap_typ_mismatch
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=3 method=gear reltol=1e-4
.temp 27
