# macro

Text before the table.

## Results

<!-- results: written by make results from one sign-off run's values.csv; edits between these lines are lost -->
| Row | tt |
|---|---|
| psrr | 60.0 |
<!-- end of results -->

Text after the table.
