# Results

<!-- results table: start -->
Generated from an earlier run.

| Row | Figure | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|---|
| band_drift | vco.drift_margin_pct | at least 0 % | -7.058 (unmet) | -8.7 (unmet) | -7.635 (unmet) | vco bench, schematic |
<!-- results table: end -->
