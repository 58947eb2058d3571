* step-read lines of build/steps/runs/typ/0.1/spec/settle/typ_full_scale_0.0125/run.sp, cut by tests/cut_cases.py
let from = 441.7n - $offset*1n
let to   = 499.5n - $offset*1n
let band_to = 498.7n - $offset*1n
