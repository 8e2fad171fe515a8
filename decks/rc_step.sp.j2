* rc divider step response (Lab 1, section P1)
.temp {{ temp }}
.options num_threads=1

vpwr vpwr 0 {{ vdd }}
vin in 0 pulse(0 {{ vdd }} 0 {{ ramp }} {{ ramp }} {{ width }} {{ period }})
r1 in out {{ r1 }}
r2 out 0 {{ r2 }}
c1 out 0 {{ c1 }}

.control
save time v(out)
tran {{ step }} {{ stop }} 0 {{ step }}
.endc
.end
