* The cells of bench read
* array, extracted by the project
* array
.subckt array wl0 bl0 vdd vddv vss
.ends array
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
.ends sg13g2_buf_1
* header
.subckt header en vdd vddv vss
.ends header
* decoder, extracted by Magic
* decoder
.subckt decoder a0 vdd vddv vss
.ends decoder
