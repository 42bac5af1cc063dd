* ctia: {{ template }} with {{ sizes }}

.subckt ctia in vref out rst rst_b ibias vdd vss

* amplifier, pixel node on the inverting input
xamplifier vref in out ibias vdd vss ota

* Ci, top plates on the pixel node
xcapacitor in out {{ whole("capacitor") }}

* reset gate across Ci
xreset_n in rst out vss {{ whole("reset_n") }}
xreset_p in rst_b out vdd {{ whole("reset_p") }}

.ends ctia
