Start-up check script with the core drawn
=========================================

## Failure

The first `make startup-check` after the core was drawn recorded ten lines
that each said the layout of clover_core was missing, instead of figures.
The script copies the tracked tree, which holds no GDS, and wrote whatever
`signoff sim` printed into the note without looking for the figures.

## Fix

The script now builds the layout in the copy (`make layout`) and stops with
an error when any run gives no settle_ns or t_wake_ns. The re-run at commit
5422231, core extracted, printed 1e6 for both at all five corners.
