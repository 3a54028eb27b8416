{%- set unit = 'w=%g l=%g' % (unit_width, unit_length) %}
{%- for bit in range(bits) %}
{%- set bottom = 'bot%d' % bit if switched else 'bot' %}
{%- for copy in range(2 ** bit) %}
Xc{{ bit }}_{{ copy }} top {{ bottom }} sky130_fd_pr__cap_mim_m3_1 {{ unit }}
{%- endfor %}
{%- if switched %}
Xs{{ bit }} {{ bottom }} b{{ bit }} vss vss sky130_fd_pr__nfet_01v8 w={{ "%g" % (switch_width * switch_fingers * 2 ** bit) }} l={{ "%g" % switch_length }} nf={{ switch_fingers * 2 ** bit }}
{%- endif %}
{%- endfor %}
{%- for dummy in range(dummies * (2 * (2 ** bits - 1) + 6)) %}
Xd{{ dummy }} top top sky130_fd_pr__cap_mim_m3_1 {{ unit }}
{%- endfor %}