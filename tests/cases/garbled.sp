* garbled rc deck
.temp 27

vpwr vpwr 0 1.8
r1 vpwr
c1 out 0 1p
q7 out vpwr

.control
tran 10p 3n uic
.endc
.end
