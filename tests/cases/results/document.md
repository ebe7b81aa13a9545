# Title

<!-- results table macro, made by make results: begin -->
old
<!-- results table macro, made by make results: end -->

After.
