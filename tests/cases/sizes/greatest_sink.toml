# Test case: the column's greatest bias sink in the sizer's space (48/2 um, reference quarter 12/2 um)

[pixel]
photodiode_width = 4.3
photodiode_height = 7.45
reset_w = 0.42
reset_l = 0.5
select_w = 0.84
select_l = 0.15
follower_w = 0.92
follower_l = 0.42

[column]
bias_w = 48.0
bias_l = 2.0
reference_w = 12.0
reference_l = 2.0
decap_w = 4.0
decap_l = 2.0
precharge_w = 1.0
precharge_l = 0.15
trim_bits = 7
trim_unit_instances = 1
trim_unit_w = 0.42
trim_unit_l = 2.6
trim_lsb_l = 5.65
trim_switch_w = 0.42
trim_switch_l = 0.15

[operating]
ibias = 0.58

[calibration]
target = "step"
step_mv = 26.3
window = 2
reads = 1
