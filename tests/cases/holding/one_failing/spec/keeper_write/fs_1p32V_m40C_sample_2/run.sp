* run at fs
.option seed=2 
.temp -40
.param vdd=1.32
