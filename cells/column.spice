* column
.subckt column vss ibias col pre {% for bit in range(trim_bits) %}trim{{ bit }} {% endfor %}

{% include "column_bias.part" %}* precharge to vss
XPRE col pre vss vss sky130_fd_pr__nfet_01v8 w={{ precharge_w }} l={{ precharge_l }}
+ {{ precharge_junctions }}

* trim DAC switches
{% for bit in range(trim_bits) -%}
XSW{{ bit }} col trim{{ bit }} tail{{ bit }} vss sky130_fd_pr__nfet_01v8 w={{ trim_switch_w }} l={{ trim_switch_l }}
+ {{ trim_switch_junctions }}
{% endfor %}
* trim DAC least significant bit, half a unit's current
{% for unit in range(trim_unit_instances) -%}
XU0_{{ unit }} tail0 ibias vss vss sky130_fd_pr__nfet_01v8 w={{ trim_unit_w }} l={{ trim_lsb_l }}
+ {{ trim_unit_junctions[0] }}
{% endfor %}
* trim DAC units, binary weighted from bit 1
{% for bit in range(1, trim_bits) -%}
{% for unit in range(trim_unit_instances * 2 ** (bit - 1)) -%}
XU{{ bit }}_{{ unit }} tail{{ bit }} ibias vss vss sky130_fd_pr__nfet_01v8 w={{ trim_unit_w }} l={{ trim_unit_l }}
+ {{ trim_unit_junctions[bit] }}
{% endfor -%}
{% endfor %}
.ends column
