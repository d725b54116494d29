# Test

## 2 Results

old table
