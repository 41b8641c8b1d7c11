Records of `signoff sim signoff/beige_driver.toml startup bias_stab --corner tt -j 2 --out build/records_tt` at commit dad4ba1, every other frequency kept by `build/venv/bin/python -m tests.decimate_records build/records_tt/spec/bias_stab/tt tests/cases/bias_stab_tt --every 2`.
