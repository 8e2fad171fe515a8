* rc charge that ends with quit, which makes libngspice call its exit callback
.temp {{ temp }}

vpwr vpwr 0 {{ vdd }}
r1 vpwr out 1k
c1 out 0 1p

.control
tran 10p 3n uic
quit
.endc
.end
