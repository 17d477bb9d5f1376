* run at ff, 1.32 V, -40 C
.option seed=2 
.temp -40
.param vdd=1.32
.end
