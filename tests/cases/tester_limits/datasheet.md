## Tester procedure

Pass limits:

<!-- tester limits: begin -->
| reading | min | max |
|---|---|---|
| x | 0 | 1 |
<!-- tester limits: end -->

The limits hold at every corner.
