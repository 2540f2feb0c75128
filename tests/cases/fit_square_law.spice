* square-law devices of known threshold and transconductance for the fit tests
.model square_nfet nmos level=1 vto=0.6 kp=200u gamma=0 lambda=0
.model square_pfet pmos level=1 vto=-0.6 kp=100u gamma=0 lambda=0
.temp 27
