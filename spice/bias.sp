* Bias-cell bench: vref_gen across corner/temperature, VREF droop with N load stages
* switching together, and vref_sw sleep (static current stops; node states; wake-up).
$models
.include $cells
.include $bias
.param r1_l=$r1_l ra_l=$ra_l rb_l=$rb_l cd_w=$cd_w cd_l=$cd_l sw_w=0.59 sw_nf=1
VDD vpwr 0 1.8
VIN in 0 PULSE(0 1.8 1n 50p 50p 2.45n 5n)
* -- droop: generator gN drives N copies of c2d -> buf -> term that all switch together
XG1 g1 vpwr 0 vref_gen
XG16 g16 vpwr 0 vref_gen
XG128 g128 vpwr 0 vref_gen
$droop
* -- sleep: generator -> vref_sw -> c2d -> buf -> buf -> d2c, loads on their own supply
Vgen vgen 0 1.8
Vld vld 0 1.8
VSL sleep 0 PULSE(0 1.8 12n 100p 100p 20n 100n)
VINS ins 0 PULSE(0 1.8 7n 50p 50p 100n 200n)
XGS gs vgen 0 vref_gen
XSW sleep vs gs vpwr 0 vpwr 0 vref_sw
XDS ins s0 s0n vpwr 0 vpwr 0 ls_c2d_x1
XS1 s0 s0n s1 s1n vs vld 0 vld 0 dsl_buf_x1
XS2 s1 s1n s2 s2n vs vld 0 vld 0 dsl_buf_x1
XO  s2 s2n so vs vld 0 vld 0 ls_d2c_x1
.control
set noaskquit
foreach tc $temps
option temp=$$tc
tran 5p 45n
meas tran g1dc find v(g1) at=0
meas tran g1mx max v(g1) from=0.5n to=11n
meas tran g1mn min v(g1) from=0.5n to=11n
meas tran g16mx max v(g16) from=0.5n to=11n
meas tran g16mn min v(g16) from=0.5n to=11n
meas tran g16dc find v(g16) at=0
meas tran g128mx max v(g128) from=0.5n to=11n
meas tran g128mn min v(g128) from=0.5n to=11n
meas tran g128dc find v(g128) at=0
meas tran igen find i(Vgen) at=11n
meas tran ild_on find i(Vld) at=11.9n
meas tran ild_off find i(Vld) at=31n
meas tran vs_on find v(vs) at=11n
meas tran vs_off find v(vs) at=31n
meas tran ai_off find v(xs2.ai) at=31n
meas tran ain_off find v(xs2.ai_n) at=31n
meas tran r_off find v(s1) at=31n
meas tran rn_off find v(s1n) at=31n
meas tran so_on find v(so) at=11.9n
let s2d = v(s2)-v(s2n)
meas tran s2_off find s2d at=31n
meas tran s2_wake find s2d at=33n
meas tran so_off find v(so) at=31n
meas tran twake when v(vs)=$twake_v rise=1 from=32n
meas tran tso when v(so)=0.9 rise=1 from=32n
echo "@@ temp=$$tc g1dc=$$&g1dc g1mx=$$&g1mx g1mn=$$&g1mn g16dc=$$&g16dc g16mx=$$&g16mx g16mn=$$&g16mn g128dc=$$&g128dc g128mx=$$&g128mx g128mn=$$&g128mn igen=$$&igen ild_on=$$&ild_on ild_off=$$&ild_off vs_on=$$&vs_on vs_off=$$&vs_off ai_off=$$&ai_off ain_off=$$&ain_off r_off=$$&r_off rn_off=$$&rn_off so_on=$$&so_on so_off=$$&so_off twake=$$&twake tso=$$&tso s2_off=$$&s2_off s2_wake=$$&s2_wake"
end
.endc
.end
