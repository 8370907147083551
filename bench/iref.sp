* iref: the benches' 10 uA reference into the IREF pin, from its own supply
* VREFS, as a real reference delivers it (design review E3), for
* bench/fixture.sp, bench/held.sp and bench/gm.sp: its current follows tanh
* of its headroom over 0.1 V, so it falls to zero as the pin nears VREFS
* (compliance) and ramps up with VREFS at power-up, and 100 MOhm beside it
* is its output resistance (+5 to +8 nA at the pin's 0.5-0.7 V of headroom,
* under 0.1%); with a flat supply it gives 10.00 uA at every corner, as the
* ideal source that it replaced did. The resistor is kept out of .noise
* (noisy=0), as that ideal source was.
BIREF vrs iref I = 10u*tanh(V(vrs,iref)/0.1)
RIREF vrs iref 100Meg noisy=0
