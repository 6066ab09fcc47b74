# Test case: the pixel at the largest sizes that it holds

[pixel]
photodiode_width = 4.82
photodiode_height = 8.9
reset_w = 0.42
reset_l = 0.5
select_w = 0.84
select_l = 0.15
follower_w = 0.96
follower_l = 3.16

[column]
bias_w = 4.0
bias_l = 1.0
reference_w = 1.0
reference_l = 1.0
decap_w = 4.0
decap_l = 2.0
precharge_w = 1.0
precharge_l = 0.15
trim_bits = 7
trim_unit_instances = 1
trim_unit_w = 0.42
trim_unit_l = 1.68
trim_lsb_l = 3.65
trim_switch_w = 0.42
trim_switch_l = 0.15

[operating]
ibias = 0.7

[calibration]
target = "step"
step_mv = 23.0
window = 3
reads = 1
