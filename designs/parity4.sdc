# ---------------------------------------------------------------------------
# parity4.sdc   Input transition and output load of the path stage
# ---------------------------------------------------------------------------
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
