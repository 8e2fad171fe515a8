* rc charge at {{ temp }} C, one circuit and one transient per resistance
.temp {{ temp }}

vpwr vpwr 0 {{ vdd }}
r1 vpwr out 1k
c1 out 0 1p

.control
{% for resistance in resistances %}
alter r1 = {{ resistance }}
tran 10p 3n uic
meas tran vout find v(out) at=1n
{% endfor %}
.endc
.end
