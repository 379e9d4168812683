* Cell-family swing bench: every DSL cell in a small netlist, each reduced-swing pair
* driven by one tree and loaded by one load stage plus $cw per rail.
*   in1 -> ls_c2d XC1 -> (a) -> dsl_buf_x1 XB -> (b) -+
*   in2 -> ls_c2d XC2 -> (c) ------------------------+-> dsl_xor2_x1 XX -> (x) -> ls_d2c_x1 XD -> out
*   in1 -> ls_c2d XC3 -> (t) -> dsl_term XT
* Levels are read at DC (t=0) and 4.9 ns after each input edge (all four input states).
$models
.include $cells
VDD vpwr 0 $vdd
VREF vref 0 $vref
VIN1 in1 0 PULSE(0 $vdd 0.5n 50p 50p 4.95n 10n)
VIN2 in2 0 PULSE(0 $vdd 10.5n 50p 50p 9.95n 20n)
XC1 in1 a a_n vpwr 0 vpwr 0 ls_c2d_x1
XB  a a_n b b_n vref vpwr 0 vpwr 0 dsl_buf_x1
XC2 in2 c c_n vpwr 0 vpwr 0 ls_c2d_x1
XX  b b_n c c_n x x_n vref vpwr 0 vpwr 0 dsl_xor2_x1
XD  x x_n out vref vpwr 0 vpwr 0 ls_d2c_x1
XC3 in1 t t_n vpwr 0 vpwr 0 ls_c2d_x1
XT  t t_n vref vpwr 0 vpwr 0 dsl_term
Cout out 0 2f
Ca a 0 $cw
Can a_n 0 $cw
Cb b 0 $cw
Cbn b_n 0 $cw
Cc c 0 $cw
Ccn c_n 0 $cw
Cx x 0 $cw
Cxn x_n 0 $cw
Ct t 0 $cw
Ctn t_n 0 $cw
.control
set noaskquit
foreach tc $temps
option temp=$$tc
tran 5p 30.5n
$meas
end
.endc
.end
