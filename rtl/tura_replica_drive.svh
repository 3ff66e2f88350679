// Replica legs and comparator trim in each calibration state, for tura_digital and
// tura_zcal_cosim. The lines are included rather than put in a submodule or a function, because
// either of those changes the cells that synthesis maps tura_digital to.

  assign cal_short_o    = state == StateCalOffset;
  assign cal_pullup_o   = state == StateCalPullup;
  assign rep_pd_half_o  = state == StateCalPulldown;
  assign rep_pu_half_o  = state == StateCalPullup;
  assign rep_pd_code_o  = state == StateCalPulldown ? zcal_trial[6:0] : found_pd;
  assign rep_pdc_code_o = state == StateCalPullup ? work_pd : found_pd;
  assign rep_pu_code_o  = state == StateCalPullup ? zcal_trial[6:0] : found_pu;

  assign cmp_trim_o = state == StateCalOffset ? zcal_trial[TrimBits-1:0] :
                      state == StateCalPulldown || state == StateCalPullup ? work_trim :
                      found_trim;
