# Lane: the params path lost in the logic and margin steps (a dict key of the same name)

Seen: `make lane-fr` as the whole bench (build/co/lane_fr_logic, 2026-12-20, tt): the model bench ran (116 s
wall), then the logic step failed at once with "lock_codes: ParamsError: ROOT: no such params file" (ROOT the project's root folder).
The HR run with a params file given (GIQUART_PARAMS, build/co/lane_hr_logic) had gone through.

Cause: the lane's configuration dict had gained a key `params` (the GIQUART_PARAMS file, empty when the model
bench runs), and lane_logic and lane_margin take an argument `params` and then `dict with c`, which sets a local
variable from every key of the dict: the empty key overwrote the argument, and lock_codes.py got an empty path
(the working folder). With a params file given, key and argument held the same path, which hid it. The quarter
rate's whole bench (CI's lane) had the same fault in that commit: no CI run was made on it.

Fix: the key is `params_file`. tests/test_lane_driver.py runs lane_logic and lane_margin with a stub in place
of Python that prints its command line, in QR, FR and with a given file, and checks the params path (the
test fails on the faulty driver in QR and FR).
