# Model: one rotator table stood for four rotators with other loads

- Seen: the lane's sampling instants were spread 221.8 to 276.6 ps apart at tt (instant_skew_ps 28.2 ps in
  the clean-clone CI of cb39f95; 26.8 ps on the deck alone at code 58, build/co/deck_base_tt, schematic
  leaves, extracted rotators, where E1 came 26 ps late against E0 + 500 ps and E3 16 ps early against
  E1 + 1 ns). The model placed every sampler on
  one table measured on a rotator loaded with three clk_buf on CK and two on CKB (ROT2's load then), plus one
  clock delay taken from the supply deck, whose rotator drives one clk_buf a side.
- Cause: a cml2cmos output moves with its load. The clock paths deck (bench/model/clk_paths.sp, tt,
  build/co/cp_tt) gives CK 17.8 ps and CKB 8.9 ps earlier with one clk_buf than with three and two. The
  model's clock delay took up CK's share, so its CK samplers of ROT0, ROT1 and ROT3 were right, but it put
  their CKB samplers (E2, D2, D3) about 8.9 ps early, and, by this deck's figures, ROT2's E1 and E3 some 18 ps
  early against the transistors.
- Fix: giquart_afe gives every rotator output one clk_buf and hangs the retiming trees on ROT2's sampler
  clocks, with balancing gates on the other sampler clocks (rx/giquart_afe.sp), so the four rotators carry
  the same loads; the model moves the table's CK and CKB phases by what the clock paths deck measures under
  those loads against the table deck's (bench/model/build_params.py clk_paths()) and takes the clock path
  from the same run, failing when the eight paths spread by more than 3 ps. On the deck alone at code 58 the
  instants' skew is now 2.5 ps (build/co/deck_a_tt); in the whole lanes 5.2 / 1.9 / 2.2 ps at tt / slow /
  fast with margin_error_pct 2.15 / 1.86 / 0.99 and 0 errors (build/co/lane_tt, lane_slow, lane_fast), and
  the model's eight instants sit within 2.9 ps of one another against the transistors' (tt).
- Left: the table deck keeps the rotator row deck's circuit (a test holds the two equal), whose loads are no
  longer any rotator's of giquart_afe; the correction is taken at one code (0) and assumed the same at all.

Since (2026-12-21): the rotator row deck and the table deck load their rotator as ROT2 of giquart_afe (one
clk_buf a side, the retiming trees behind the sampler clocks), and the clock paths deck's rotator A with
them; its corrections come out near 0 (clk_corr_ck_b_ps 0, clk_corr_ck_c_ps 2e-6 ps at slow, bench model,
signoff sim build/co/model_slow).
