Records of `signoff sim signoff/beige_driver.toml startup bias_stab --corner tt -j 2 --out build/records_tt` at commit dad4ba1, every 20th row kept by `build/venv/bin/python -m tests.decimate_records build/records_tt/spec/startup/tt tests/cases/startup_tt --every 20`.
