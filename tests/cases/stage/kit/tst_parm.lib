* Model cards of the stand-in kit. toxo gives 10 fF/um2 of oxide at tst_toxo = 1.
.model tst_pmos_psp psp103va type = -1
+ swgeo = 1 swjunasym = 0 swjuncap = 3
+ lvaro = 0 lvarl = 0 lvarw = 0 wvaro = 0 wvarl = 0 wvarw = 0 lap = 0 wot = 0 dwq = 0
+ dlq = '-(1-pre_layout)*0.5e-6'
+ epsroxo = 3.9 toxo = '3.453133248864e-9*tst_toxo' toxovo = '3.453133248864e-9*tst_toxo'
+ lov = 1e-8 cfrw = '0.05e-15 / ng' cgbovl = 0.02e-15
+ cjorbot = 1e-3 cjorsti = 1e-10 cjorgat = 2e-10 vbirbot = 1.0 vbirsti = 1.0 vbirgat = 1.0
+ pbot = 0.5 psti = 0.5 pgat = 0.5

.model tst_nmos_psp psp103va type = +1
+ swgeo = 1 swjunasym = 0 swjuncap = 3
+ lvaro = 0 lvarl = 0 lvarw = 0 wvaro = 0 wvarl = 0 wvarw = 0 lap = 0 wot = 0 dwq = 0
+ dlq = '-(1-pre_layout)*0.5e-6'
+ epsroxo = 3.9 toxo = '3.453133248864e-9*tst_toxo' toxovo = '3.453133248864e-9*tst_toxo'
+ lov = 1e-8 cfrw = '0.05e-15 / ng' cgbovl = 0.02e-15
+ cjorbot = 1e-3 cjorsti = 1e-10 cjorgat = 2e-10 vbirbot = 1.0 vbirsti = 1.0 vbirgat = 1.0
+ pbot = 0.5 psti = 0.5 pgat = 0.5
