# Test

## 2 Results

<!-- results begin -->
old table
<!-- results end -->

## 3 Sign-off

Text after the section.
