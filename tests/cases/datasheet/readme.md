# Example

The design comes first.

## Results

<!-- results: written by scripts/datasheet.py -->
| Row | Limit |
|---|---|
| an older table | to be replaced |
<!-- end of results -->

## Set-up

Text after the block stays as it is.
