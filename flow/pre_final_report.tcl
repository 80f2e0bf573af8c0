# In the flow's final report session (ORFS PRE_FINAL_REPORT_TCL), before its report_metrics: the metrics
# again. flow/config.mk turns the stock report_metrics off in every step (SKIP_REPORT_METRICS = 1: each is a
# two-corner timing report that no figure reads), and this step's alone is kept: its worst setup and hold
# slack (logs/.../6_report.json) are what bench/flow/reports.py checks the corners' figures against.
set ::env(SKIP_REPORT_METRICS) 0
