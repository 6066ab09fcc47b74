* column
.subckt column vss ibias col pre {% for bit in range(trim_bits) %}trim{{ bit }} {% endfor %}

* quarter of the shared bias reference
{% for finger in range(reference_fingers) -%}
XREF{{ finger }} ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={{ reference_finger_w }} l={{ reference_l }}
+ {{ reference_junctions }}
{% endfor %}
* bias gate decoupling
{% for finger in range(decap_fingers) -%}
XDECAP{{ finger }} vss ibias vss vss sky130_fd_pr__nfet_01v8 w={{ decap_finger_w }} l={{ decap_l }}
+ {{ decap_junctions }}
{% endfor %}
* column bias sink
{% for finger in range(bias_fingers) -%}
XBIAS{{ finger }} col ibias vss vss sky130_fd_pr__nfet_01v8 w={{ bias_finger_w }} l={{ bias_l }}
+ {{ bias_junctions }}
{% endfor %}
* precharge to vss
XPRE col pre vss vss sky130_fd_pr__nfet_01v8 w={{ precharge_w }} l={{ precharge_l }}
+ {{ precharge_junctions }}

* trim DAC switches
{% for bit in range(trim_bits) -%}
XSW{{ bit }} col trim{{ bit }} tail{{ bit }} vss sky130_fd_pr__nfet_01v8 w={{ trim_switch_w }} l={{ trim_switch_l }}
+ {{ trim_switch_junctions }}
{% endfor %}
* trim DAC units, binary weighted
{% for bit in range(trim_bits) -%}
{% for unit in range(trim_unit_instances * 2 ** bit) -%}
XU{{ bit }}_{{ unit }} tail{{ bit }} ibias vss vss sky130_fd_pr__nfet_01v8 w={{ trim_unit_w }} l={{ trim_unit_l }}
+ {{ trim_unit_junctions[bit] }}
{% endfor -%}
{% endfor %}
.ends column
