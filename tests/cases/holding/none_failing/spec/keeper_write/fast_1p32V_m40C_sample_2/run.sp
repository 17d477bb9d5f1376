* run at fast
.option seed=2 
.temp -40
.param vdd=1.32
