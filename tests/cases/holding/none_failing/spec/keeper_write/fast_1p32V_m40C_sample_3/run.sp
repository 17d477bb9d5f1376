* run at fast
.option seed=3 
.temp -40
.param vdd=1.32
