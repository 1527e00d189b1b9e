* guard on a source line that must have settled before the release at time 'released'
* settled value extrapolated from three samples 1 ms apart (Aitken), as VSSC approaches its offset
* exponentially; a last rise below 0.1 mV counts as settled, since the ratio of two rises in the
* solver's noise means nothing
let early_at = released - 2e-3
let middle_at = released - 1e-3
meas tran source_early find source at=$&early_at
meas tran source_middle find source at=$&middle_at
meas tran source_release find source at=$&released
let rise_early = source_middle - source_early
let rise_late = source_release - source_middle
let source_settled = source_release
if rise_late > 1e-4
  if rise_late >= rise_early
    echo "error: the source line was still rising at a constant or growing rate at the release"
    quit 1
  end
  let ratio = rise_late / rise_early
  let source_settled = source_release + rise_late * ratio / (1 - ratio)
end
let vssc_settled_mv = source_settled * 1000
echo "vssc_settled_mv = $&vssc_settled_mv"
if source_release < 0.95 * source_settled
  echo "error: the source line was below 95 % of its settled offset at the release"
  quit 1
end
