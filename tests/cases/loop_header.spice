* loop_header: supply for the planted loop cells, which need no models
.param vdd=1.8
