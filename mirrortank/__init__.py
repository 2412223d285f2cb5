"""mirrortank measures: the sign-off figures of the class-F transmit amplifier, from ngspice raw files.

Each bench is a command run from the repository root on the folder where ngspice ran:

    python3 -m mirrortank.pa RUN_DIR        pout_dbm h2_dbc h3_dbc pdc_mw pdrv_mw pae_pct settle_db
                                            vgb_mean_v vr_mean_v vgb_offset_mv vgb_pp_v stress
    python3 -m mirrortank.wake RUN_DIR      wake_us gate_step_mv soff_err_mv (900, 1200 MHz) stress
    python3 -m mirrortank.wake --long DIR   wake_us on_us                      (wake_long)
    python3 -m mirrortank.sleep RUN_DIR     idd_ua iddd_ua stress              (--late: sleep_late)
    python3 -m mirrortank.bias RUN_DIR      idq_ma idrv_ma icell_ma vgb_v vcas_v
    python3 -m mirrortank.sparams RUN_DIR   k_min b1_min s11_db
    python3 -m mirrortank.zd RUN_DIR        zd2_ratio zd3_ratio    (--ksens: the k sensitivity)

The band in MHz comes from $SIGNOFF_BAND or --band. A record that cannot be trusted is refused:
no figure on stdout, one line `error: ...` on stderr, a non-zero exit.
"""
