* Input edge seen through a transient window
Vin a 0 pwl(0 0 {{edge}} 0 {{edge_end}} 1)
Rload a 0 1k

.control
tran 10p {{stop}}
meas tran t_edge when v(a)=0.5 rise=1
.endc
.end
