{%- set device = "sky130_fd_pr__res_xhigh_po_" ~ ("%.2f" % width) | replace(".", "p") %}
Xr a b sub {{ device }} w={{ "%g" % width }} l={{ "%g" % length }}