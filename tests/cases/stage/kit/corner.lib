* Corner sections of the stand-in kit
.LIB mos_tt
.param tst_toxo = 1.0
.include tst_mod.lib
.ENDL mos_tt

.LIB mos_ss
.param tst_toxo = 2.0
.include tst_mod.lib
.ENDL mos_ss
