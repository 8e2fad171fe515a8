* rc charge at {{ temp }} C and {{ vdd }} V
{% for path in includes %}
.include "{{ path }}"
{% endfor %}
.temp {{ temp }}

vpwr vpwr 0 {{ vdd }}
r1 vpwr out {{ resistance }}
c1 out 0 1p

.control
tran 10p 3n uic
meas tran vout find v(out) at=1n
.endc
.end
