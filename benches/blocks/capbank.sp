* capbank: vga_capbank capacitance a side for the four codes
.include ../../netlist/vga_capbank.spice
.param vdd=1.8

* code levels
vlo lo 0 0
vhi hi 0 {vdd}

* each output through 1 kohm from 1 V AC at the output common mode, one bank a code (B1 B0)
vsp sp 0 dc 1.15 ac 1
vsm sm 0 dc 1.15 ac 1 180

r00p sp p00 1k
r00m sm m00 1k
x00 p00 m00 lo lo lo 0 vga_capbank

r01p sp p01 1k
r01m sm m01 1k
x01 p01 m01 hi lo lo 0 vga_capbank

r10p sp p10 1k
r10m sm m10 1k
x10 p10 m10 lo hi lo 0 vga_capbank

r11p sp p11 1k
r11m sm m11 1k
x11 p11 m11 hi hi lo 0 vga_capbank

* C = Im(Y) / omega, with Y = (vs - v) / (R v) at the OUTP pin
.control
ac lin 1 10meg 10meg
let w = 2*pi*10e6
let c00_pf = imag((1 - v(p00))/(1k*v(p00)))/w*1e12
let c01_pf = imag((1 - v(p01))/(1k*v(p01)))/w*1e12
let c10_pf = imag((1 - v(p10))/(1k*v(p10)))/w*1e12
let c11_pf = imag((1 - v(p11))/(1k*v(p11)))/w*1e12
print c00_pf c01_pf c10_pf c11_pf
.endc
.end
