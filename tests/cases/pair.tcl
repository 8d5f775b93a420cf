dict create type pfet wf 2.5 l 1 strip 50 source tail body tail \
    pattern ABBAABBAABBAABBA \
    devices {
        A {name M12 gate inp drain foldp w 40}
        B {name M13 gate inn drain foldn w 40}
    }
