* run at sf
.option seed=1 
.temp -40
.param vdd=1.32
