#!/usr/bin/env bash
# DCO phase noise from the impulse sensitivity of the tank and the noise currents into it.
#   benches/dco_noise.sh [CORNER] [coarse=CODE] [i1code=CODE] [fine=CODE]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-${SIGNOFF_CORNER:-tt}}
shift $(( $# >= 1 ? 1 : 0 ))
dir=${RUN_DIR:-$root/build/run/dco_noise-$corner}
mkdir -p "$dir"
start=$(date +%s)

# codes of the N = 32 trim of the model bench's calibration at each corner
read -r coarse i1code <<< "$(awk -v c="$corner" '$1 == c { print $2, $3 }' <<< "tt 307 24
ss 421 46
ff 150 20")"
[ -n "$coarse" ] || { echo "dco_noise.sh: unknown corner $corner" >&2; exit 2; }
fine=128
for assignment in "$@"; do
  case $assignment in
    coarse=*) coarse=${assignment#*=} ;;
    i1code=*) i1code=${assignment#*=} ;;
    fine=*) fine=${assignment#*=} ;;
    *) echo "dco_noise.sh: unknown setting $assignment" >&2; exit 2 ;;
  esac
done
codes=(coarse="$coarse" i1code="$i1code" fine="$fine")
echo "noise_coarse = $coarse"
echo "noise_i1code = $i1code"
echo "noise_fine = $fine"

# The sweep kicks ta and the pair's source sa in turn, every 24 cycles and 1/40 of a cycle, so
# each node gets 20 kicks across the cycle. Four pairs of kicks into ta follow, a quarter cycle
# apart, each of the charge and of twice the charge 24 whole cycles later. The pair with the
# largest shift checks that the shift is linear in the charge, because on the slopes of the curve
# a shift is small against the 0.01 ps that a reading can be off. Last, a steady current steps into
# ta and then into sa as well, 80 cycles each, for the dc part of each curve.
max_step=5p
settle_ns=30
sweep=20
cycles=24
charge=10e-15
check_charge=20e-15
step_current=40e-6
step_cycles=80
largest_gap=0.1
linearity=0.05
coil_h=1.52e-9
points=16

calc() { awk "BEGIN { printf \"%.12g\", $1 }"; }

# Rising crossings of the tank from the cubic through the four samples around each. A straight
# line between samples reads them up to 0.01 ps off, with a pattern that beats between the
# period and the step, and that differs between two runs once their phases part.
rising() {
  awk 'function cubic(x) {
      return y0 * (x - x1) * (x - x2) * (x - x3) / ((x0 - x1) * (x0 - x2) * (x0 - x3)) \
           + y1 * (x - x0) * (x - x2) * (x - x3) / ((x1 - x0) * (x1 - x2) * (x1 - x3)) \
           + y2 * (x - x0) * (x - x1) * (x - x3) / ((x2 - x0) * (x2 - x1) * (x2 - x3)) \
           + y3 * (x - x0) * (x - x1) * (x - x2) / ((x3 - x0) * (x3 - x1) * (x3 - x2))
    }
    { t[n] = $1; v[n++] = $2 }
    END {
      for (j = 1; j + 2 < n; j++) {
        if (!(v[j] < 0 && v[j + 1] >= 0)) continue
        x0 = t[j - 1]; x1 = t[j]; x2 = t[j + 1]; x3 = t[j + 2]
        y0 = v[j - 1]; y1 = v[j]; y2 = v[j + 1]; y3 = v[j + 2]
        if (x0 == x1 || x1 == x2 || x2 == x3) { printf "%.15e\n", x1 - y1 * (x2 - x1) / (y2 - y1); continue }
        low = x1; high = x2
        for (i = 0; i < 60; i++) { middle = (low + high) / 2; if (cubic(middle) < 0) low = middle; else high = middle }
        printf "%.15e\n", (low + high) / 2
      }
    }' "$1"
}

# The kicks are placed from the frequency of a short run at the same codes and step, because a
# guess 0.1% off moves each kick of a node by about its planned advance and can pile the sweep
# onto one phase.
mkdir -p "$dir/frequency"
echo "ikickta 0 ta pwl(0 0 1n 0)" > "$dir/frequency/kicks.spice"
RUN_DIR=$dir/frequency "$root/benches/run.sh" benches/dco_isf_tb.sp "$corner" "${codes[@]}" \
  max_step="$max_step" stop="${settle_ns}n" > "$dir/frequency/figures.txt" 2> "$dir/frequency/errors.txt" ||
  { echo "dco_noise.sh: the frequency run failed" >&2; cat "$dir/frequency/errors.txt" >&2; exit 1; }
freq=$(rising "$dir/frequency/tank.wrdata" |
  awk -v from="$settle_ns" '$1 > (from - 6) * 1e-9 { t[n++] = $1 } END { if (n > 10) printf "%.9g", (n - 1) / (t[n - 1] - t[0]) }')
[ -n "$freq" ] || { echo "dco_noise.sh: no frequency from the short run" >&2; exit 1; }

# Kick centres, nodes and charges. The corners stay off the 5 ps grid, because rounding them
# moved the two kicks of a check pair up to 0.01 cycle apart. Both runs break their steps at the
# same corners.
awk -v q="$charge" -v q2="$check_charge" -v first="$settle_ns" -v cycles="$cycles" -v sweep="$sweep" \
  -v freq="$freq" 'BEGIN {
  period = 1 / freq
  for (k = 0; k < 2 * sweep + 8; k++) {
    check = k - 2 * sweep
    if (check < 0) at = first * 1e-9 + k * (cycles + 1 / (2 * sweep)) * period
    else at = first * 1e-9 + k * cycles * period + int(check / 2) / 4 * period
    node = (check < 0 && k % 2) ? "sa" : "ta"
    printf "%.9e %s %.6e\n", at + 5e-12, node, (check < 0 || check % 2 == 0) ? q : q2
  }
}' > "$dir/kicks.txt"
step_ta=$(calc "int(($settle_ns * 1e-9 + (2 * $sweep + 9) * $cycles / $freq) / 5e-12 + 0.5) * 5e-12")
step_sa=$(calc "int(($step_ta + $step_cycles / $freq) / 5e-12 + 0.5) * 5e-12")
stop=$(calc "$step_sa + $step_cycles / $freq")

pids=()
for run in reference kicked; do
  mkdir -p "$dir/$run"
  scale=$([ "$run" = kicked ] && echo 1 || echo 0)
  # the reference run carries the same sources with zero charge
  for node in ta sa; do
    awk -v scale="$scale" -v node="$node" 'BEGIN {
        printf "ikick%s 0 %s pwl(0 0", node, (node == "sa") ? "xdco.xfine.sa" : node
      }
      $2 == node { printf "\n+ %.9e 0 %.9e %.6e %.9e 0", $1 - 5e-12, $1, scale * $3 / 5e-12, $1 + 5e-12 }
      END { print ")" }' "$dir/kicks.txt"
    printf "istep%s 0 %s pwl(0 0 %.6e 0 %.6e %.6e)\n" "$node" "$([ "$node" = sa ] && echo xdco.xfine.sa || echo ta)" \
      "$([ "$node" = sa ] && echo "$step_sa" || echo "$step_ta")" \
      "$(calc "$([ "$node" = sa ] && echo "$step_sa" || echo "$step_ta") + 50e-12")" "$(calc "$scale * $step_current")"
  done > "$dir/$run/kicks.spice"
  { TIMEFORMAT='%3U %3S'
    time RUN_DIR=$dir/$run "$root/benches/run.sh" benches/dco_isf_tb.sp "$corner" "${codes[@]}" \
      max_step="$max_step" stop="$stop" > "$dir/$run/figures.txt" 2> "$dir/$run/errors.txt"
  } 2> "$dir/$run/cpu.txt" &
  pids+=("$!")
done
for pid in "${pids[@]}"; do
  wait "$pid" || { echo "dco_noise.sh: an isf run failed" >&2; cat "$dir"/*/errors.txt >&2; exit 1; }
done

for run in reference kicked; do rising "$dir/$run/tank.wrdata" > "$dir/$run/rising.txt"; done
[ "$(wc -l < "$dir/reference/rising.txt")" = "$(wc -l < "$dir/kicked/rising.txt")" ] ||
  { echo "dco_noise.sh: the kicked run lost or gained a cycle" >&2; exit 1; }

# amplitude and period of the settled reference run
read -r amplitude period <<< "$(awk -v from="$settle_ns" '
  NR == FNR { if ($1 > (from - 10) * 1e-9) { if ($2 > high || n == 0) high = $2; if ($2 < low || n == 0) low = $2; n++ }; next }
  $1 > (from - 10) * 1e-9 { t[m++] = $1 }
  END { printf "%.9g %.9g", (high - low) / 2, (t[m - 1] - t[0]) / (m - 1) }' \
  "$dir/reference/tank.wrdata" "$dir/reference/rising.txt")"
echo "noise_amplitude_v = $amplitude"
echo "noise_freq_mhz = $(calc "1e-6 / $period")"

# Each kick's phase shift is the change in the kicked run's delay against the reference at the
# end of its window, against the line fitted to the delay over the eight cycles before the kick.
# Every kick leaves a slow creep (a few tenths of a percent of its shift a cycle, from the bias
# and plate nodes), and the line keeps the creep of the kicks before out of this one. A delay is
# a phase lag. Both curves are normalised to the tank's own charge swing.
awk -v sweep="$sweep" -v period="$period" -v amplitude="$amplitude" -v coil="$coil_h" -v table="$dir/isf.txt" \
  -v largest_gap="$largest_gap" -v linearity="$linearity" -v step_ta="$step_ta" -v step_sa="$step_sa" \
  -v step_current="$step_current" '
  function fail(message) { print "dco_noise.sh: " message > "/dev/stderr"; failed = 1; exit 1 }
  function absolute(x) { return (x < 0) ? -x : x }
  function fit(last,    j, x, y, sx, sy, sxx, sxy) {
    for (j = last - 7; j <= last; j++) {
      x = reference[j] - reference[last]; y = kicked[j] - reference[j]
      sx += x; sy += y; sxx += x * x; sxy += x * y
    }
    slope = (8 * sxy - sx * sy) / (8 * sxx - sx * sx)
    level = (sy - slope * sx) / 8
  }
  function rate(last, cycles,    j, x, y, sx, sy, sxx, sxy) {
    for (j = last - cycles + 1; j <= last; j++) {
      x = reference[j] - reference[last]; y = kicked[j] - reference[j]
      sx += x; sy += y; sxx += x * x; sxy += x * y
    }
    return (cycles * sxy - sx * sy) / (cycles * sxx - sx * sx)
  }
  function interpolate(node, at,    i, lower, upper, span, offset) {
    at -= int(at); if (at < 0) at += 1
    for (i = 0; i < sweep && phase[order[node, i]] <= at; i++) ;
    lower = order[node, (i + sweep - 1) % sweep]; upper = order[node, i % sweep]
    span = phase[upper] - phase[lower]; if (span <= 0) span += 1
    offset = at - phase[lower]; if (offset < 0) offset += 1
    return gamma[lower] + (gamma[upper] - gamma[lower]) * offset / span
  }
  BEGIN { kicks = 0; n = 0; m = 0 }
  FILENAME == ARGV[1] { centre[kicks] = $1; where[kicks] = $2; size[kicks++] = $3; next }
  FILENAME == ARGV[2] { reference[n++] = $1; next }
  { kicked[m++] = $1 }
  END {
    if (failed) exit 1
    omega = 2 * 3.14159265358979 / period
    qmax = amplitude / (omega ^ 2 * coil)
    for (k = 0; k < kicks; k++) {
      for (j = 0; j < n && reference[j] < centre[k] - 5e-12; j++) ;
      first[k] = j
    }
    for (j = 0; j < n && reference[j] < step_ta; j++) ;
    first[kicks] = j
    for (k = 0; k < kicks; k++) {
      if (first[k] < 8 || first[k + 1] - first[k] < 10) fail("kick " k " has too few cycles around it")
      fit(first[k] - 1); before = level + slope * (reference[first[k + 1] - 1] - reference[first[k] - 1]); drift = slope
      fit(first[k + 1] - 1); shift = level - before
      phase[k] = (centre[k] - reference[first[k] - 1]) / period
      phase[k] -= int(phase[k])
      sensitivity[k] = -omega * shift / size[k]
      gamma[k] = sensitivity[k] * qmax
      if (k >= 2 * sweep) continue
      node = where[k]
      order[node, count[node]++] = k
      if (absolute(gamma[k]) > largest[node]) largest[node] = absolute(gamma[k])
      if (absolute(shift) > largest_shift[node]) largest_shift[node] = absolute(shift)
      if (absolute(slope - drift) * 5 * period > creep) creep = absolute(slope - drift) * 5 * period
      if (node == "ta" && absolute(shift) > creep_scale) creep_scale = absolute(shift)
    }

    # A delay that grows by d a second is a frequency lower by d, so the steady current into a
    # node gives the dc part of its curve with all the slow nodes settled, which the windows of
    # the kicks cut short. Each curve is moved to its own dc part.
    for (j = 0; j < n && reference[j] < step_sa; j++) ;
    into_sa = j
    before_ta = rate(first[kicks] - 1, 8)
    after_ta = rate(into_sa - 1, 30)
    after_sa = rate(n - 3, 30)
    settled["ta"] = -omega * (after_ta - before_ta) / step_current
    settled["sa"] = -omega * (after_sa - after_ta) / step_current

    # each node in phase order, as a closed piecewise-linear curve
    for (node in count) {
      if (count[node] != sweep) fail(count[node] " kicks into " node)
      for (i = 1; i < sweep; i++)
        for (j = i; j > 0 && phase[order[node, j - 1]] > phase[order[node, j]]; j--) {
          swap = order[node, j]; order[node, j] = order[node, j - 1]; order[node, j - 1] = swap
        }
      gap[node] = 0
      for (i = 0; i < sweep; i++) {
        a = order[node, i]; b = order[node, (i + 1) % sweep]
        span = phase[b] - phase[a]; if (i == sweep - 1) span += 1
        if (span > gap[node]) gap[node] = span
        dc[node] += (gamma[a] + gamma[b]) / 2 * span
      }
      moved[node] = settled[node] * qmax - dc[node]
      for (i = 0; i < sweep; i++) {
        a = order[node, i]; b = order[node, (i + 1) % sweep]
        span = phase[b] - phase[a]; if (i == sweep - 1) span += 1
        square[node] += ((gamma[a] + moved[node]) ^ 2 + (gamma[a] + moved[node]) * (gamma[b] + moved[node]) + (gamma[b] + moved[node]) ^ 2) / 3 * span
        printf "%s %.6f %.6f %.6e %.6f\n", node, phase[a], gamma[a] + moved[node], sensitivity[a] + moved[node] / qmax, gamma[a] > table
      }
    }

    # The larger kick of a pair lands off the phase of the smaller one by what is left of the
    # frequency error, so the smaller one is moved along the slope of the sweep.
    best = -1
    for (k = 2 * sweep; k < kicks; k += 2) {
      offset = phase[k + 1] - phase[k]
      if (offset > 0.5) offset -= 1
      if (offset < -0.5) offset += 1
      expected = gamma[k] + (interpolate("ta", phase[k] + 0.01) - interpolate("ta", phase[k] - 0.01)) / 0.02 * offset
      if (absolute(gamma[k]) > best) { best = absolute(gamma[k]); ratio = gamma[k + 1] / expected }
    }
    printf "isf_kicks = %d\n", sweep
    printf "isf_charge_fc = %.3f\n", size[0] * 1e15
    printf "isf_qmax_fc = %.2f\n", qmax * 1e15
    printf "isf_largest_shift_ps = %.4f\n", largest_shift["ta"] * 1e12
    printf "isf_max = %.4f\n", largest["ta"]
    printf "isf_rms = %.4f\n", sqrt(square["ta"])
    printf "isf_dc = %.5f\n", dc["ta"] + moved["ta"]
    printf "isf_kicks_dc = %.5f\n", dc["ta"]
    printf "isf_sa_max = %.4f\n", largest["sa"]
    printf "isf_sa_rms = %.4f\n", sqrt(square["sa"])
    printf "isf_sa_dc = %.5f\n", dc["sa"] + moved["sa"]
    printf "isf_sa_kicks_dc = %.5f\n", dc["sa"]
    printf "isf_largest_gap_cycles = %.4f\n", (gap["ta"] > gap["sa"]) ? gap["ta"] : gap["sa"]
    printf "isf_creep_pct = %.2f\n", 100 * creep / creep_scale
    printf "isf_check_charge_fc = %.3f\n", size[2 * sweep + 1] * 1e15
    printf "isf_linearity_pct = %.2f\n", 100 * (ratio - 1)
    if (gap["ta"] > largest_gap || gap["sa"] > largest_gap) fail("the kicks leave part of a cycle uncovered")
    if (absolute(ratio - 1) > linearity) fail(sprintf("twice the charge moved the phase by %.3f times as much, not 2", 2 * ratio))
  }' "$dir/kicks.txt" "$dir/reference/rising.txt" "$dir/kicked/rising.txt" > "$dir/isf_figures.txt" ||
  { echo "dco_noise.sh: no impulse sensitivity" >&2; exit 1; }
cat "$dir/isf_figures.txt"

# bias points over the last full cycle of the reference run, from its rising crossing
awk -v points="$points" -v period="$period" '
  NR == FNR { crossing[n++] = $1; next }
  { t[m] = $1; for (c = 1; c <= 5; c++) v[c, m] = $(2 * c + 2); m++ }
  END {
    for (j = n - 1; j >= 0 && crossing[j] + 3 * period > t[m - 1]; j--) ;
    origin = crossing[j]
    split("ta tb ct sa sb", node, " ")
    line = "set points = ("
    for (i = 0; i < points; i++) line = line " " i
    print line " )"
    for (c = 1; c <= 5; c++) {
      line = "compose bias_" node[c] " values"
      k = 0
      for (i = 0; i < points; i++) {
        at = origin + i * period / points
        while (t[k + 1] < at) k++
        line = line sprintf(" %.6f", v[c, k] + (v[c, k + 1] - v[c, k]) * (at - t[k]) / (t[k + 1] - t[k]))
      }
      print line
    }
  }' "$dir/reference/rising.txt" "$dir/reference/tank.wrdata" > "$dir/points.spice"
mkdir -p "$dir/noise"
cp "$dir/points.spice" "$dir/noise/points.spice"
{ TIMEFORMAT='%3U %3S'
  time RUN_DIR=$dir/noise "$root/benches/run.sh" benches/dco_noise_tb.sp "$corner" "${codes[@]}" \
    freq="$(calc "1 / $period")" > "$dir/noise/figures.txt" 2> "$dir/noise/errors.txt"
} 2> "$dir/noise/cpu.txt" || { echo "dco_noise.sh: the noise run failed" >&2; cat "$dir/noise/errors.txt" >&2; exit 1; }

# Phase noise of each generator from its currents into ta, tb, sa and sb at each bias point,
# each node weighted by its own sensitivity (tb and sb are ta and sa half a cycle on). White
# generators are read at the carrier and averaged over the cycle as power. Flicker and the dc
# term of the white generators are read at the offset and averaged as amplitude, because one
# slow source is modulated by the cycle. The node that takes most of a generator keeps one sign
# over the cycle, and the others take their sign against it from the cross spectra. ngspice
# gives densities in V/sqrt(Hz), here amperes through 1 ohm.
outputs="nta ntb nsa nsb dtatb dtasa dtasb dtbsa dtbsb dsasb"
raws=()
for ((point = 0; point < points; point++)); do
  for output in $outputs; do
    for band in low high; do raws+=("$dir/noise/noise_${point}_${output}_$band.raw"); done
  done
done
temperature=$(sed -n 's/^\.temp //p' "$dir/noise/header.spice")
awk -v points="$points" -v sources="$dir/sources.txt" -v temperature="$temperature" '
  function fail(message) { print "dco_noise.sh: " message > "/dev/stderr"; failed = 1; exit 1 }
  function sensitivity(node, at,    i, lower, upper, span, offset) {
    at -= int(at); if (at < 0) at += 1
    for (i = 0; i < count[node] && phase[node, i] <= at; i++) ;
    lower = (i + count[node] - 1) % count[node]; upper = i % count[node]
    span = phase[node, upper] - phase[node, lower]; if (span <= 0) span += 1
    offset = at - phase[node, lower]; if (offset < 0) offset += 1
    return slope[node, lower] + (slope[node, upper] - slope[node, lower]) * offset / span
  }
  function cross(name, i, n, m, key) {
    return (density[name, i, node[n], key] + density[name, i, node[m], key] - density[name, i, pair[n, m], key]) / 2
  }
  function power(name, key,    i, n, m, sum) {
    for (i = 0; i < points; i++)
      for (n = 1; n <= 4; n++) {
        sum += g[n, i] ^ 2 * density[name, i, node[n], key]
        for (m = n + 1; m <= 4; m++) sum += 2 * g[n, i] * g[m, i] * cross(name, i, n, m, key)
      }
    return sum / points
  }
  function coherent(name, key,    i, n, most, reference, sum, amplitude) {
    for (n = 1; n <= 4; n++) {
      total[n] = 0
      for (i = 0; i < points; i++) total[n] += density[name, i, node[n], key]
      if (n == 1 || total[n] > most) { most = total[n]; reference = n }
    }
    for (i = 0; i < points; i++)
      for (n = 1; n <= 4; n++) {
        amplitude = sqrt(density[name, i, node[n], key])
        if (n != reference && cross(name, i, (n < reference) ? n : reference, (n < reference) ? reference : n, key) < 0) amplitude = -amplitude
        sum += g[n, i] * amplitude
      }
    return sum / points
  }
  function source(device) {
    if (device ~ /^xdco\.xcoil\./) return "coil"
    if (device ~ /^xdco\.xcore\.xmain/) return "main_pair"
    if (device ~ /^xdco\.xcore\.xtop/) return "top_source"
    if (device ~ /^xdco\.xfine\.xpair/) return "degenerated_pair"
    if (device ~ /^xdco\.xfine\.x(sink|diode)/ || device ~ /^xi1dac\./) return "i1_sinks"
    if (device ~ /^xdco\.xfine\./) return "fine_bank"
    if (device ~ /^xdco\.xcoarse\./) return "coarse_bank"
    if (device ~ /^xiref\.x(filter|bypass|dummy|lock|drive)/) return "vbp_filter"
    if (device ~ /^xiref\./) return "bias"
    return "buffer_and_bench"
  }
  BEGIN {
    split("nta ntb nsa nsb", node, " ")
    split("ta ta sa sa", curve, " ")
    split("0 0.5 0 0.5", lag, " ")
    for (n = 1; n <= 4; n++) for (m = n + 1; m <= 4; m++) pair[n, m] = "d" substr(node[n], 2) substr(node[m], 2)
  }
  FILENAME ~ /isf\.txt$/ { phase[$1, count[$1]] = $2; slope[$1, count[$1]++] = $4; next }
  FNR == 1 {
    if (!match(FILENAME, /noise_[0-9]+_[a-z]+_(low|high)\.raw$/)) fail("unexpected file " FILENAME)
    split(substr(FILENAME, RSTART, RLENGTH), part, "[_.]")
    point = part[2]; output = part[3]; band = part[4]; mode = 0
  }
  /^Variables:/ { mode = 1; next }
  /^Values:/ { mode = 2; next }
  mode == 1 {
    column[$1] = ""
    if ($2 ~ /^onoise\.m\..*\.msky130[^.]*\.[a-z0-9]+$/) {
      device = $2; sub(/^onoise\.m\./, "", device); sub(/\.msky130.*$/, "", device)
      kind = ($2 ~ /\.1overf$/) ? "flicker" : "white"
      column[$1] = $2
    } else if ($2 ~ /^onoise_r.*_(thermal|1overf)$/) {
      device = $2; sub(/^onoise_(r\.)?/, "", device); sub(/_[^_]*$/, "", device)
      kind = ($2 ~ /_1overf$/) ? "flicker" : "white"
      column[$1] = $2
    } else if ($2 !~ /^(frequency|inoise_spectrum|onoise_spectrum)$/ && $2 !~ /^onoise\.m\..*\.msky130[^.]*$/ && $2 !~ /^onoise_r/)
      fail("unknown noise generator " $2)
    if (column[$1] != "") { group[$2] = source(device); type[$2] = kind; generators[$2] = 1 }
    next
  }
  mode == 2 {
    if (NF == 2) { row = $1; entry = 0; next }
    entry++
    if (column[entry] == "") next
    if ($1 !~ /^[0-9.eE+-]+$/ || $1 + 0 < 0) fail(column[entry] " reads " $1 " at point " point)
    key = (band == "high") ? "carrier" : ((row == 0) ? "1mhz" : "10mhz")
    density[column[entry], point, output, key] = $1 * $1
    next
  }
  END {
    if (failed) exit 1
    if (count["ta"] < 20 || count["sa"] < 20) fail("too few kicks in the sensitivity table")
    for (i = 0; i < points; i++)
      for (n = 1; n <= 4; n++) g[n, i] = sensitivity(curve[n], i / points + lag[n])
    for (name in generators) {
      k = group[name]
      seen[k] = 1
      if (type[name] == "white") {
        # the dc term of the sensitivity meets the generator near dc, not near the carrier
        carried = power(name, "carrier") - coherent(name, "carrier") ^ 2
        carrier[k] += (carried > 0) ? carried : 0
        baseband_1[k] += coherent(name, "1mhz") ^ 2
        baseband_10[k] += coherent(name, "10mhz") ^ 2
      } else {
        flicker_1[k] += coherent(name, "1mhz") ^ 2
        flicker_10[k] += coherent(name, "10mhz") ^ 2
      }
    }
    two_pi = 2 * 3.14159265358979
    if (!("onoise_rpushing_thermal" in generators)) fail("no pushing resistor in the noise run")
    printf "dco_i1_pushing_mhz_per_ma = %.2f\n", sqrt(coherent("onoise_rpushing_thermal", "1mhz") ^ 2 / (4 * 1.380649e-23 * (temperature + 273.15) / 1e9)) / two_pi / 1e9
    scale_1 = 2 * (two_pi * 1e6) ^ 2
    scale_10 = 2 * (two_pi * 1e7) ^ 2
    for (k in seen) {
      printf "%s %.6e %.6e %.6e %.6e %.6e\n", k, carrier[k], baseband_1[k], baseband_10[k], flicker_1[k], flicker_10[k] > sources
      white_1 += carrier[k] + baseband_1[k]; white_10 += carrier[k] + baseband_10[k]
      total_1 += flicker_1[k]; total_10 += flicker_10[k]
      printf "dco_pn_1mhz_%s_dbc = %.2f\n", k, 10 * log((carrier[k] + baseband_1[k] + flicker_1[k]) / scale_1 + 1e-300) / log(10)
    }
    if (!(white_1 > 0) || !(total_1 > 0) || !(total_10 > 0)) fail("a noise total is not positive")
    exponent = log(total_1 / total_10) / log(10)
    if (!(exponent > 0)) fail("flicker does not fall with offset")
    printf "dco_pn_white_1mhz_dbc = %.2f\n", 10 * log(white_1 / scale_1) / log(10)
    printf "dco_pn_flicker_1mhz_dbc = %.2f\n", 10 * log(total_1 / scale_1) / log(10)
    printf "dco_flicker_exponent = %.3f\n", exponent
    printf "dco_pn_1mhz_dbc = %.2f\n", 10 * log((white_1 + total_1) / scale_1) / log(10)
    printf "dco_pn_10mhz_dbc = %.2f\n", 10 * log((white_10 + total_10) / scale_10) / log(10)
    # the 1/f^3 part meets the 1/f^2 part, taken flat from its 10 MHz value
    printf "dco_flicker_corner_khz = %.1f\n", 1e3 * (total_1 / white_10) ^ (1 / exponent)
  }' "$dir/isf.txt" "${raws[@]}" > "$dir/noise_figures.txt" || { echo "dco_noise.sh: no phase noise" >&2; exit 1; }
sort "$dir/noise_figures.txt"

echo "noise_isf_cpu_s = $(cat "$dir"/reference/cpu.txt "$dir"/kicked/cpu.txt | awk '{ sum += $1 + $2 } END { print sum }')"
echo "noise_cpu_s = $(awk '{ print $1 + $2 }' "$dir/noise/cpu.txt")"
read -r -a stat < /proc/$$/stat
echo "cpu_s = $(calc "(${stat[13]} + ${stat[14]} + ${stat[15]} + ${stat[16]}) / $(getconf CLK_TCK)")"
echo "wall_s = $(( $(date +%s) - start ))"
