# macro

## Processor time

<!-- processor time: written by make results from one sign-off run's bench logs; edits between these lines are lost -->
old table
<!-- end of processor time -->

Text after the table.
