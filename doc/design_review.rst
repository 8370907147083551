Design review cases that held for the plan
==========================================

Cases found by reading the plan and the specification after its first
review, each with what was run and what was changed. The findings R1-R8 of
the first review, and their tests, are in the project's review table
(``docs/review.md``).

1. The clock rate gave a third of the unity-gain frequency
-----------------------------------------------------------

*Case.* The specification asks for a 20 kHz unity-gain frequency at a
10 MHz clock. The plan's clock generator spent three CLK periods on each
integrator cycle (a one-hot ring), so it needed 30 MHz at the CLK pin; at
the specified 10 MHz the integrator would sample at 3.33 MHz and reach
f_u = 0.0125 x 3.33 MHz / 2 pi = 6.6 kHz, far below 17-23 kHz, while every
bench, driven at 30 MHz, passed.

*What was run.* No simulation was needed to show the case: it follows from
the plan's phase sequence. The change was built and run instead (below).

*Fix.* One integrator cycle per CLK period: P1 takes the CLK-high half; a
gate-delay chain splits the CLK-low half into P2 and P3 (``clkgen``). Every
bench drives CLK at 10 MHz through 50 Ohm with 1 ns edges. The project's
own row ``clock_rate`` holds the integrator's cycle rate, measured from the
sampling phase in the ``ugf`` bench, at 10 MHz +-0.1% at every corner, so
that the unity-gain row is judged at the specified clock.
