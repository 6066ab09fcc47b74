* pixel_tile
.subckt pixel_tile vdd vss ibias rst_n sel_n pre {% for c in range(4) %}pd{{ c }} {% endfor %}{% for c in range(4) %}col{{ c }} {% endfor %}
+ {% for c in range(4) %}{% for bit in range(trim_bits) %}trim{{ c }}_{{ bit }} {% endfor %}{% endfor %}

{% for c in range(4) -%}
* column {{ c }}
XP{{ c }} vdd vss rst_n sel_n pd{{ c }} col{{ c }} pixel
XC{{ c }} vss ibias col{{ c }} pre {% for bit in range(trim_bits) %}trim{{ c }}_{{ bit }} {% endfor %}column

{% endfor -%}
.ends pixel_tile
