# cm_settle.awk: a second read of wake.cm_settle_us from a wake bench
# waveform (wrdata with vector names), written apart from bowstrip
# measure-wake for the comparison of tests/wake.test. Usage:
#   awk -v period=SECONDS -f cm_settle.awk wake.txt
# It prints "cm_settle_us = value": the later of the ready edge and the
# moment after which the output common mode stays within 10 mV of its mean
# over the last period, from the en edge. The edges are where en and ready
# cross half of en's highest value. A file with no en or ready edge, a
# missing column or a field that is not a number ends with exit status 1.
function fail(message) {
    print "cm_settle.awk: " message > "/dev/stderr"
    failed = 1
    exit 1
}
function cross(t0, v0, t1, v1, level) {
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
}
NR == 1 {
    for (i = 1; i <= NF; i++) {
        column[$i] = i
    }
    split("time v(en) v(outp) v(outn) v(xdut.ready)", need, " ")
    for (k in need) {
        if (!(need[k] in column)) {
            fail("no column " need[k])
        }
    }
    if (period + 0 <= 0) {
        fail("no period given")
    }
    next
}
{
    if (NF != length(column)) {
        fail("line " NR " has " NF " fields, the header " length(column))
    }
    for (i = 1; i <= NF; i++) {
        if ($i !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) {
            fail("line " NR ": '" $i "' is not a number")
        }
    }
    n++
    t[n] = $column["time"]
    en[n] = $column["v(en)"]
    ready[n] = $column["v(xdut.ready)"]
    cm[n] = ($column["v(outp)"] + $column["v(outn)"]) / 2
    if (en[n] > high) {
        high = en[n]
    }
}
END {
    if (failed) {
        exit 1
    }
    if (n < 3) {
        fail("fewer than three samples")
    }
    half = high / 2
    for (i = 2; i <= n && !ten; i++) {
        if (en[i - 1] < half && en[i] >= half) {
            ten = cross(t[i - 1], en[i - 1], t[i], en[i], half)
        }
    }
    if (!ten) {
        fail("en never rises")
    }
    for (i = 2; i <= n && !tready; i++) {
        if (t[i] > ten && ready[i - 1] < half && ready[i] >= half) {
            tready = cross(t[i - 1], ready[i - 1], t[i], ready[i], half)
        }
    }
    if (!tready) {
        fail("ready never rises after en")
    }
    # mean over the last period, trapezoids, the first one cut at its start
    start = t[n] - period
    if (start <= ten) {
        fail("the run ends less than a period after en")
    }
    area = 0
    for (i = n; i > 1 && t[i] > start; i--) {
        a = t[i - 1]
        va = cm[i - 1]
        if (a < start) {
            va = cm[i - 1] + (cm[i] - cm[i - 1]) * (start - a) / (t[i] - a)
            a = start
        }
        area += (va + cm[i]) / 2 * (t[i] - a)
    }
    final = area / period
    # the last sample outside the band, and where the common mode comes back
    settle = ten
    if (cm[n] - final > 0.01 || final - cm[n] > 0.01) {
        settle = t[n]
    }
    for (i = n; i > 1 && settle == ten; i--) {
        if (cm[i - 1] - final > 0.01 || final - cm[i - 1] > 0.01) {
            level = cm[i - 1] > final ? final + 0.01 : final - 0.01
            settle = cross(t[i - 1], cm[i - 1], t[i], cm[i], level)
            break
        }
    }
    later = settle > tready ? settle : tready
    printf "cm_settle_us = %.6g\n", (later - ten) * 1e6
}
