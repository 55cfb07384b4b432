<!-- A made-up template for the datasheet's tests; this comment is left out. -->
# made-up datasheet, {{run}}
{{verdicts}}

Eye height {{range eye_height}} mV; half the write energy {{range lane.write_energy_pj_per_bit / 2}} pJ/bit;
the margin's source: {{source margin}}.

## Rows
{{rows}}

## pod_legs
{{pod_legs}}

## zq_replica
{{zq_replica}}

## Energy
{{energy}}

## Eyes
{{eyes}}

## Margin
{{margin}}

## Codes
{{codes}}

## Idle
{{idle}}

## What was not run
{{not_run}}
