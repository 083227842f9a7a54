# Test sheet

## Electrical characteristics

<!-- characteristics begin -->
an older table
<!-- characteristics end -->

Text after the table.
