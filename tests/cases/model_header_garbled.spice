* no models here
.temp -40
.param vdd=1.08
