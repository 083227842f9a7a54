# Test sheet

## Regulation

<!-- regulation begin -->
an older table
<!-- regulation end -->

Text after the table.
