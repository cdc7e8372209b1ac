[library]
cells = ["case_pfet", "case_lost"]
