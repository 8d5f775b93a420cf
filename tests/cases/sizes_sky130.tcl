dict create kit sky130 design fdfc_ota strip 5e-05 devices {
    M12 {type pfet class saturation row ota_pair drain foldp gate inp source tail body tail l 1e-06 wf 2.5e-06 fingers 16}
    M13 {type pfet class saturation row ota_pair drain foldn gate inn source tail body tail l 1e-06 wf 2.5e-06 fingers 16}
    M20 {type nfet class saturation row ota_sinks drain foldp gate cmfb source vss body vss l 2e-06 wf 2e-06 fingers 8}
    M21 {type nfet class saturation row ota_sinks drain foldn gate cmfb source vss body vss l 2e-06 wf 2e-06 fingers 8}
    MR20 {type nfet class saturation row ota_sinks drain replica gate vbias source vss body vss l 2e-06 wf 2e-06 fingers 2}
} passives {} rows {
    ota_pair {type pfet wf 2.5 l 1 strip 50 source tail body tail pattern ABBAABBAABBAABBA
        devices {A {name M12 gate inp drain foldp w 40} B {name M13 gate inn drain foldn w 40}}}
    ota_sinks {type nfet wf 2 l 2 strip 50 source vss body vss pattern ABABRBABA
        devices {A {name M20 gate cmfb drain foldp w 16} B {name M21 gate cmfb drain foldn w 16} R {name MR20 gate vbias drain replica w 4}}}
}
