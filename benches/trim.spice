* Trim code of all four columns from trim, the fraction of full scale
.param trimcode={floor(trim*127+0.5)}
.param trimbit0={trimcode-2*floor(trimcode/2)}
.param trimbit1={floor(trimcode/2)-2*floor(trimcode/4)}
.param trimbit2={floor(trimcode/4)-2*floor(trimcode/8)}
.param trimbit3={floor(trimcode/8)-2*floor(trimcode/16)}
.param trimbit4={floor(trimcode/16)-2*floor(trimcode/32)}
.param trimbit5={floor(trimcode/32)-2*floor(trimcode/64)}
.param trimbit6={floor(trimcode/64)}
Vt0_0 trim0_0 0 {vdd*trimbit0}
Vt0_1 trim0_1 0 {vdd*trimbit1}
Vt0_2 trim0_2 0 {vdd*trimbit2}
Vt0_3 trim0_3 0 {vdd*trimbit3}
Vt0_4 trim0_4 0 {vdd*trimbit4}
Vt0_5 trim0_5 0 {vdd*trimbit5}
Vt0_6 trim0_6 0 {vdd*trimbit6}
Vt1_0 trim1_0 0 {vdd*trimbit0}
Vt1_1 trim1_1 0 {vdd*trimbit1}
Vt1_2 trim1_2 0 {vdd*trimbit2}
Vt1_3 trim1_3 0 {vdd*trimbit3}
Vt1_4 trim1_4 0 {vdd*trimbit4}
Vt1_5 trim1_5 0 {vdd*trimbit5}
Vt1_6 trim1_6 0 {vdd*trimbit6}
Vt2_0 trim2_0 0 {vdd*trimbit0}
Vt2_1 trim2_1 0 {vdd*trimbit1}
Vt2_2 trim2_2 0 {vdd*trimbit2}
Vt2_3 trim2_3 0 {vdd*trimbit3}
Vt2_4 trim2_4 0 {vdd*trimbit4}
Vt2_5 trim2_5 0 {vdd*trimbit5}
Vt2_6 trim2_6 0 {vdd*trimbit6}
Vt3_0 trim3_0 0 {vdd*trimbit0}
Vt3_1 trim3_1 0 {vdd*trimbit1}
Vt3_2 trim3_2 0 {vdd*trimbit2}
Vt3_3 trim3_3 0 {vdd*trimbit3}
Vt3_4 trim3_4 0 {vdd*trimbit4}
Vt3_5 trim3_5 0 {vdd*trimbit5}
Vt3_6 trim3_6 0 {vdd*trimbit6}
