* Planq noise vectors of a ring transistor, a control resistor and a bench resistor
* Written to noise_devices.raw in this folder by `ngspice -b noise_devices.sp` (ngspice 45).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* KLU breaks .noise
.options sparse

.subckt stage drain gate vss
xns drain gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends stage

.subckt vco vdd drain gate vss
xs1 drain gate vss stage
xctl_rt vdd drain vss sky130_fd_pr__res_high_po w=0.35 l=20
.ends vco

vdd vdd 0 1.8
vgate gate 0 dc 0.6 ac 1
xvco vdd drain gate 0 vco
rload drain 0 200k

.control
set filetype=ascii
noise v(drain) vgate dec 1 1e4 1e8 1
setplot noise1
write noise_devices.raw
.endc
.end
