command = "signoff sim signoff/sagpulse.toml power standby --corner tt"
commit = "abc1234"
[tt
power_vddd_ua = 1.5
