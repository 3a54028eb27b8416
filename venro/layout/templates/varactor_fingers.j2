{%- for finger in range(fingers) %}
Xa{{ finger }} {{ c0a }} {{ c1a }} sub sky130_fd_pr__cap_var_lvt w={{ "%g" % width }} l={{ "%g" % length }}
Xb{{ finger }} {{ c0b }} {{ c1b }} sub sky130_fd_pr__cap_var_lvt w={{ "%g" % width }} l={{ "%g" % length }}
{%- endfor %}
{%- for dummy in range(2 * dummies) %}
Xd{{ dummy }} {{ c1a }} {{ c1a }} sub sky130_fd_pr__cap_var_lvt w={{ "%g" % width }} l={{ "%g" % length }}
{%- endfor %}