* DSL buffer chain for the VREF sweep: ls_c2d -> 6 buffer stages -> dsl_term.
* Stage k drives stage k+1 (fanout 1) plus a wire of $cw on each rail of the pair.
* Measured stage: S4 (its own supply Vmon = static current of one load stage).
* Static current: DC operating point (t=0, A=0); also read in the transient at t1 = 4.9 ns after the input rises (A=1) and
* t2 = 4.9 ns after it falls (A=0); settling is checked 1 ns earlier.
$models
.include $cells
.param vdd=1.8
VDD vpwr 0 {vdd}
Vmon vmon 0 {vdd}
VREF vref 0 1.3
VIN in 0 PULSE(0 1.8 0.5n 50p 50p 4.95n 10n)
XD in x0 x0n vpwr 0 vpwr 0 ls_c2d_x1
XS1 x0 x0n x1 x1n vref vpwr 0 vpwr 0 $stage
XS2 x1 x1n x2 x2n vref vpwr 0 vpwr 0 $stage
XS3 x2 x2n x3 x3n vref vpwr 0 vpwr 0 $stage
XS4 x3 x3n x4 x4n vref vmon 0 vmon 0 $stage
XS5 x4 x4n x5 x5n vref vpwr 0 vpwr 0 $stage
XS6 x5 x5n x6 x6n vref vpwr 0 vpwr 0 $stage
XT  x6 x6n vref vpwr 0 vpwr 0 $term
C0 x0 0 $cw
C0n x0n 0 $cw
C1 x1 0 $cw
C1n x1n 0 $cw
C2 x2 0 $cw
C2n x2n 0 $cw
C3 x3 0 $cw
C3n x3n 0 $cw
C4 x4 0 $cw
C4n x4n 0 $cw
C5 x5 0 $cw
C5n x5n 0 $cw
C6 x6 0 $cw
C6n x6n 0 $cw
$extra
.control
set noaskquit
let t1 = 5.4n
let t2 = 10.4n
foreach tc $temps
option temp=$$tc
foreach vr $vrefs
alter VREF dc=$$vr
tran 2p 10.5n
meas tran tr2 when v(x2)=v(x2n) cross=1
meas tran tr4 when v(x4)=v(x4n) cross=1
meas tran tf2 when v(x2)=v(x2n) cross=2
meas tran tf4 when v(x4)=v(x4n) cross=2
meas tran i0 find i(Vmon) at=0
meas tran i1 find i(Vmon) at=5.4n
meas tran i2 find i(Vmon) at=10.4n
meas tran i1e find i(Vmon) at=4.4n
meas tran i2e find i(Vmon) at=9.4n
meas tran rh find v(x3) at=5.4n
meas tran rl find v(x3n) at=5.4n
meas tran rh2 find v(x3n) at=10.4n
meas tran rl2 find v(x3) at=10.4n
meas tran fh find v(xs4.ai) at=5.4n
meas tran fl find v(xs4.ai_n) at=5.4n
meas tran fh2 find v(xs4.ai_n) at=10.4n
meas tran fl2 find v(xs4.ai) at=10.4n
$checks
echo "@@ temp=$$tc vref=$$vr tr2=$$&tr2 tr4=$$&tr4 tf2=$$&tf2 tf4=$$&tf4 i0=$$&i0 i1=$$&i1 i2=$$&i2 i1e=$$&i1e i2e=$$&i2e rh=$$&rh rl=$$&rl rh2=$$&rh2 rl2=$$&rl2 fh=$$&fh fl=$$&fl fh2=$$&fh2 fl2=$$&fl2 $echo"
end
end
$post
.endc
.end
