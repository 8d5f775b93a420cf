dict create type nfet wf 2 l 2 strip 50 source vss body vss \
    pattern ABABRBABA \
    devices {
        A {name M20 gate cmfb drain foldp w 16}
        B {name M21 gate cmfb drain foldn w 16}
        R {name MR20 gate vbias drain replica w 4}
    }
