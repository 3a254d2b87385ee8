# Planted faults that rebuild the layout failed side by side

- Seen: the CI run of f572c5a. The faults dac_unit_half_model and clamp_gate_vdd, whose builds run
  `make layout` in their own copies at the same moment as dac_unit_half's, stopped in KLayout with
  "FileNotFoundError: /tmp/via_stack_code_pre.py" (and SVaricap_code_pre.py), so signoff counted no
  catch and the faults check failed.
- Cause: at start-up the kit's PCell library writes each PCell module, preprocessed, to a fixed name
  in the temporary folder, loads it and deletes it. Two KLayout runs at once remove each other's
  files.
- Fix: the Makefile starts every KLayout run with a temporary folder of its own (TMPDIR from
  mktemp -d, removed afterwards).
