dict create type pfet wf 2.5 l 1 strip 36 body vdd \
    pattern AABBBBAA \
    devices {
        A {name M16 gate vbpc drain outn source srcn w 20}
        B {name M17 gate vbpc drain outp source srcp w 20}
    }
