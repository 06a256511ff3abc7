"""Sizing of the OTA (architecture section 4): the design file and the Optuna study."""
