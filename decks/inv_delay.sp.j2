* sky130_fd_sc_hd__inv_2 propagation delay at {{ corner }}, load {{ load }}
{% for line in models %}
{{ line }}
{% endfor %}

{{ cell }}

.temp {{ temp }}
.options num_threads=1

vpwr vpwr 0 {{ vdd }}
vin a 0 pulse(0 {{ vdd }} 100p 20p 20p 1n 2n)
xinv a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_2
cload y 0 {{ load }}

.control
tran 1p 2.4n
meas tran tphl trig v(a) val={{ vdd / 2 }} rise=1 targ v(y) val={{ vdd / 2 }} fall=1
meas tran tplh trig v(a) val={{ vdd / 2 }} fall=1 targ v(y) val={{ vdd / 2 }} rise=1
.endc
.end
