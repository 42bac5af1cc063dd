* noise_transfer: pixel density as output noise over the transfer from the pixel current
.lib MODELS tt
.temp 27
.include CELLS/ota.spice
.include CELLS/ctia.spice
.include CELLS/dac7.spice
vdd vdd 0 1.8
vss vss 0 0
vref vref 0 dc 0.9
vrst rst 0 0
vrst_b rst_b 0 1.8
ibias vdd ibias dc 10u
iref vdd iref dc 10u
xdut pixel vref out rst rst_b ibias vdd vss ctia
xdac code6 code5 code4 code3 code2 code1 code0 pixel iref vdd vss dac7
vcode6 code6 0 1.8
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xreference vdd pixel vss sky130_fd_pr__res_xhigh_po w=5.73 l=31.2
xbolometer pixel 0 vss sky130_fd_pr__res_xhigh_po w=5.73 l=31.2
lhold out pixel 1e6
iin 0 pixel dc 0 ac 1
.control
ac dec 1 1k 1meg
let transfer_1k = mag(v(out)[0])
let transfer_1meg = mag(v(out)[3])
noise v(out) iin dec 1 1k 1meg
setplot noise1
let transfer_1k = ac1.transfer_1k
let transfer_1meg = ac1.transfer_1meg
let density_1k = (onoise_spectrum[0] / transfer_1k) ^ 2
let density_1meg = (onoise_spectrum[3] / transfer_1meg) ^ 2
print density_1k density_1meg
.endc
.end
