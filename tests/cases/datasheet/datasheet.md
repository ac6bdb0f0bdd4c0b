# Test datasheet

Text before the table.

<!-- specification table: generated, do not edit -->
an old table
<!-- end of specification table -->

Text after the table.
