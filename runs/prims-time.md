# Build time of the primitive test instances

Each command of `make prims` was timed as a whole process, Python start-up and the loading of the kit's
PCell library included, over 7 counted runs after one warm-up, pinned to one core, at db30595. The
command is `PYTHONPATH=. build/venv/bin/python -m watl.cli prim ...` with the arguments of the Makefile.
Wall time in seconds:

| cell | min | median | max |
|---|---|---|---|
| pair_abba_core | 0.529 | 0.636 | 0.856 |
| pair_abba | 0.633 | 0.737 | 0.847 |
| pair_nx21_core | 0.822 | 0.830 | 0.845 |
| pair_nx21 | 0.838 | 0.843 | 0.844 |
| pair_abab_core | 0.825 | 0.835 | 0.879 |
| pair_abab | 0.559 | 0.572 | 0.825 |
| pair_ab_core | 0.610 | 0.724 | 0.758 |
| pair_ab_ptap | 0.683 | 0.734 | 0.757 |
| ring_double | 0.679 | 0.715 | 0.868 |
| pair_hvn_abba | 0.724 | 0.858 | 0.891 |
| pair_hvp_abab | 0.807 | 0.871 | 1.106 |
| mirror_n14 | 0.581 | 0.691 | 0.826 |
| mirror_p2d | 0.563 | 0.632 | 0.725 |
| resarray_r14 | 0.542 | 0.608 | 0.877 |
| resarray_sep8 | 0.689 | 0.801 | 0.900 |
| caparray_c14 | 0.572 | 0.643 | 1.149 |
| caparray_c4 | 0.571 | 0.719 | 0.902 |

Loading the PCell library alone (`python -c "from watl import pdk; pdk.library()"`, timed the same way)
took 0.755, 0.801 and 0.836 s, so start-up is nearly all of each build, and the spread between cells is
within the noise of the machine. The builds of mirror_n14 and caparray_c14 peaked at 107 MiB.
