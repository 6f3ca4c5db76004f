trim DAC linearity, one dc sweep of the code through all 64 codes of both outputs
xdut vdd 0 codep[5] codep[4] codep[3] codep[2] codep[1] codep[0] coden[5] coden[4] coden[3]
+ coden[2] coden[1] coden[0] vtunep vtunen trimdac
vdd vdd 0 {vdd}
vcode code 0 0
cp vtunep 0 1p
cn vtunen 0 1p

* Drive each bit from the swept code. Round the code first, because the sweep's float steps
* can land just under a whole number. Both outputs take the same code.
bp5 codep[5] 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 32) - 2 * floor((floor(v(code) + 0.5)) / 64))
bp4 codep[4] 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 16) - 2 * floor((floor(v(code) + 0.5)) / 32))
bp3 codep[3] 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 8) - 2 * floor((floor(v(code) + 0.5)) / 16))
bp2 codep[2] 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 4) - 2 * floor((floor(v(code) + 0.5)) / 8))
bp1 codep[1] 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
bp0 codep[0] 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
en5 coden[5] 0 codep[5] 0 1
en4 coden[4] 0 codep[4] 0 1
en3 coden[3] 0 codep[3] 0 1
en2 coden[2] 0 codep[2] 0 1
en1 coden[1] 0 codep[1] 0 1
en0 coden[0] 0 codep[0] 0 1

* Solve every code afresh by gmin stepping from zero volts. Newton started from the previous
* code can settle where a unit resistor's body holds more than 25 V, at which the kit's
* voltage coefficient makes it a negative resistor that powers the string.
* Keep the Sparse solver, because the same stepping under KLU lands on such states.
* Tighten reltol so that Newton stops within about 16 uV of the outputs, not 1.6 mV.
.option noopiter gminfactor=100 reltol=1e-5 sparse

.control
dc vcode 0 63 1
wrdata taps.txt v(vtunep) v(vtunen)
.endc
.end
