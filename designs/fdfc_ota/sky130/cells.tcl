# First sizes, set by hand from the plan's budgets and checked with
# benches/first_sizes.spice. The sizer writes this file once it exists.
set cells [dict create]

dict set cells ota_pair {
    type pfet wf 2.5 l 1 strip 50 source tail body tail
    pattern ABBAABBAABBAABBA
    devices {
        A {name M12 gate inp drain foldp w 40}
        B {name M13 gate inn drain foldn w 40}
    }
}

dict set cells ota_sinks {
    type nfet wf 2 l 2 strip 50 source vss body vss
    pattern ABABRBABA
    devices {
        A {name M20 gate cmfb drain foldp w 16}
        B {name M21 gate cmfb drain foldn w 16}
        R {name MR20 gate vbias drain replica w 4}
    }
}
set cells
