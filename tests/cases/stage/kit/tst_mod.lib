* Subcircuits of the stand-in kit, shaped as the kit's: defaults, the card file, then the device line
.subckt tst_pmos d g s b
+ w=0.5u l=0.5u ng=1 m=1 as=0 ad=0 pd=0 ps=0 pre_layout=1
.include tst_parm.lib
Ntst_pmos d g s b tst_pmos_psp
+ w=w l=l nf='ng' mult='m'
.ends

.subckt tst_nmos d g s b
+ w=0.5u l=0.5u ng=1 m=1 as=0 ad=0 pd=0 ps=0 pre_layout=1
.include tst_parm.lib
Ntst_nmos d g s b tst_nmos_psp
+ w=w l=l nf='ng' mult='m'
.ends
