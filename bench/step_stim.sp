* step_stim: the step bench's parameters, options and differential input
* (the schedule of cycles: bench/step.sp's header), included by bench/step.sp
* and by the stop-count record's short deck bench/step_head.sp, so that the
* short deck runs the step deck's own netlist and stimulus
.param vdd0={vdd} tvdd=1n trst=100n tc=100n tf=80n
* rshunt: 1 TOhm from every node to ground; without it ngspice finds no
* operating point at the slow corner (design notes). From X at 0.3 V it
* leaks 0.03 aC a cycle, 1e-4 of the charge that 20 mV moves.
* vntol=1e-4 (ngspice's default 1 uV): with 1, 10 or 30 uV Newton's iterate
* at the IREF pin, a node that an ideal current source feeds, kept moving
* by more than its tolerance (1e-4 x 0.4 V + vntol) at some clock edges,
* and the time step collapsed there (design notes 37); with 100 uV every
* run made went through, and the figures compared moved by under 0.1%.
.options reltol=1e-4 method=gear rshunt=1e12 vntol=1e-4
VD vd 0 PWL(0 0.02
+ {20*tc+tf} 0.02 {20*tc+tf+1n} -0.02
+ {28*tc+tf} -0.02 {28*tc+tf+1n} -0.5
+ {68*tc+tf} -0.5 {68*tc+tf+1n} 0.02
+ {76*tc+tf} 0.02 {76*tc+tf+1n} -0.02
+ {84*tc+tf} -0.02 {84*tc+tf+1n} 0.5
+ {164*tc+tf} 0.5 {164*tc+tf+1n} 0.02
+ {172*tc+tf} 0.02 {172*tc+tf+1n} -0.02)
