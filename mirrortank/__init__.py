"""mirrortank measures: the sign-off figures of the class-F transmit amplifier, from ngspice raw files.

Each bench is a command run from the repository root on the folder where ngspice ran:

    python3 -m mirrortank.pa RUN_DIR        pout_dbm h2_dbc h3_dbc pdc_mw pdrv_mw pae_pct settle_db stress
    python3 -m mirrortank.wake RUN_DIR      wake_us stress
    python3 -m mirrortank.sleep RUN_DIR     idd_ua iddd_ua stress
    python3 -m mirrortank.sparams RUN_DIR   k_min b1_min s11_db
    python3 -m mirrortank.zd RUN_DIR        zd2_ratio zd3_ratio    (--ksens: the k sensitivity)

The band in MHz comes from $SIGNOFF_BAND or --band. A record that cannot be trusted is refused:
no figure on stdout, one line `error: ...` on stderr, a non-zero exit.
"""
