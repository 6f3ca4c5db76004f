Sensor signal under an input chopper and under a square-wave drive
.param supply=3.3 rest=120.3f input=0.8p imbalance=1f signal=100 chop=500k

.subckt sense_capacitor a b motion slope=0
c0 a b {rest}

* Inject the change of charge through a copy capacitor, because an ngspice capacitor with an expression value
* passes only C.dv/dt and gives no signal under a DC drive.
bcharge charge 0 v = v(motion)*{slope/1p}*v(a,b)
vmeter charge copy 0
ccopy copy 0 1p
fcharge a b vmeter 1
.ends

.subckt bridge drvp drvn inp inn motion bias
xpp drvp inp motion sense_capacitor slope={imbalance/2}
xpn drvn inp motion sense_capacitor slope={-imbalance/2}
xnp drvp inn motion sense_capacitor slope={-imbalance/2}
xnn drvn inn motion sense_capacitor slope={imbalance/2}
rp inp bias 1g
rn inn bias 1g
.ends

* common sources, the demodulator's sign follows ph1 and drvp
vmotion motion 0 sin(0 1 {signal})
vbias bias 0 1.3
vsign sign 0 pulse(-1 1 0 1n 1n {0.5/chop-1n} {1/chop})

* case a, DC drive and input chopper
vdd vdd 0 {supply}
xdc vdd 0 dc_inp dc_inn motion bias bridge
vph1 ph1 0 pulse(0 {supply} 5n 1n 1n {0.5/chop-11n} {1/chop})
vph2 ph2 0 pulse(0 {supply} {0.5/chop+5n} 1n 1n {0.5/chop-11n} {1/chop})
.model ideal_switch sw vt={supply/2} vh=0 ron=1 roff=1e15
s1 dc_inp dc_outp ph1 0 ideal_switch
s2 dc_inn dc_outn ph1 0 ideal_switch
s3 dc_inp dc_outn ph2 0 ideal_switch
s4 dc_inn dc_outp ph2 0 ideal_switch
coutp dc_outp 0 {input}
coutn dc_outn 0 {input}

* case b, square-wave drive straight into the amplifier
vdrvp drvp 0 pulse(0 {supply} 0 1n 1n {0.5/chop-1n} {1/chop})
vdrvn drvn 0 pulse({supply} 0 0 1n 1n {0.5/chop-1n} {1/chop})
xsquare drvp drvn square_inp square_inn motion bias bridge
cinp square_inp 0 {input}
cinn square_inn 0 {input}

.csparam supply={supply}
.csparam rest={rest}
.csparam input={input}
.csparam imbalance={imbalance}
.csparam signal={signal}
.csparam chop={chop}
.tran 100n {1/signal}

.control
set num_threads=1
save v(dc_outp) v(dc_outn) v(square_inp) v(square_inn) v(sign)
run

* demodulate, then project one whole signal period onto sine and cosine
let window = 1/signal
let sine = sin(2*pi*signal*time)
let cosine = cos(2*pi*signal*time)
let dc_demodulated = (v(dc_outp)-v(dc_outn))*v(sign)
let square_demodulated = (v(square_inp)-v(square_inn))*v(sign)
let dc_sine = dc_demodulated*sine
let dc_cosine = dc_demodulated*cosine
let square_sine = square_demodulated*sine
let square_cosine = square_demodulated*cosine
meas tran dc_sine_integral integ dc_sine from=0 to=$&window
meas tran dc_cosine_integral integ dc_cosine from=0 to=$&window
meas tran square_sine_integral integ square_sine from=0 to=$&window
meas tran square_cosine_integral integ square_cosine from=0 to=$&window
let signal_dc_drive_chopper = 2/window*sqrt(dc_sine_integral^2+dc_cosine_integral^2)
let signal_square_drive = 2/window*sqrt(square_sine_integral^2+square_cosine_integral^2)

* hand figures
* Each swap hands a sense node the amplifier capacitance charged by the other node, so the differential sense voltage restarts at (sense-input)/total of itself.
* Its average over a half period is then the charge gained in that half period times sense/(2*input*total).
let sense = 2*rest
let total = sense+input
let hand_square_drive = 2*imbalance*(supply/2)/total
let hand_dc_drive_chopper = imbalance*supply/total*(pi/2)*(signal/chop)*sense/input

echo
print signal_dc_drive_chopper hand_dc_drive_chopper
print signal_square_drive hand_square_drive
.endc
.end
