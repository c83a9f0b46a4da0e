<!-- template: test input of tests/test_datasheet.py; this line is left out of the output -->
# Test datasheet

<!-- datasheet:run -->

## Rows

<!-- datasheet:rows -->

## Jitter

<!-- datasheet:jitter -->

## Open

<!-- datasheet:open -->
