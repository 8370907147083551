* step_stim: the step bench's parameters, options and differential input
* (the schedule of cycles: bench/step.sp's header), included by bench/step.sp
* and by the stop-count record's short deck bench/step_head.sp, so that the
* short deck runs the step deck's own netlist and stimulus
.param vdd0={vdd} tvdd=1n trst=100n tc=100n tf=80n
* rshunt: 1 TOhm from every node to ground; without it ngspice finds no
* operating point at the slow corner (design notes). From X at 0.3 V it
* leaks 0.03 aC a cycle, 1e-4 of the charge that 20 mV moves.
* vntol=1e-4 (ngspice's default 1 uV): set while ngspice's time step
* collapsed at clock edges, naming the IREF pin (design notes 37); the
* stops' cause was clkgen's long-channel delay stages, replaced by RC
* stages (design notes 45), and the setting stays: the figures compared
* moved by under 0.1% with it.
.options reltol=1e-4 method=gear rshunt=1e12 vntol=1e-4
VD vd 0 PWL(0 0.02
+ {20*tc+tf} 0.02 {20*tc+tf+1n} -0.02
+ {28*tc+tf} -0.02 {28*tc+tf+1n} -0.5
+ {68*tc+tf} -0.5 {68*tc+tf+1n} 0.02
+ {76*tc+tf} 0.02 {76*tc+tf+1n} -0.02
+ {84*tc+tf} -0.02 {84*tc+tf+1n} 0.5
+ {164*tc+tf} 0.5 {164*tc+tf+1n} 0.02
+ {172*tc+tf} 0.02 {172*tc+tf+1n} -0.02)
