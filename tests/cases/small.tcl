dict create type pfet wf 2.5 l 1 strip 20 source tail body tail \
    pattern ABBA \
    devices {
        A {name M12 gate inp drain foldp}
        B {name M13 gate inn drain foldn}
    }
