{#- one instance a half with m, since ngspice evaluates the kit's charge expression once for it rather than once a finger #}
Xa {{ c0a }} {{ c1a }} sub sky130_fd_pr__cap_var_lvt w={{ "%g" % width }} l={{ "%g" % length }} m={{ fingers }}
Xb {{ c0b }} {{ c1b }} sub sky130_fd_pr__cap_var_lvt w={{ "%g" % width }} l={{ "%g" % length }} m={{ fingers }}
{%- if dummies %}
Xd {{ c1a }} {{ c1a }} sub sky130_fd_pr__cap_var_lvt w={{ "%g" % width }} l={{ "%g" % length }} m={{ 2 * dummies }}
{%- endif %}