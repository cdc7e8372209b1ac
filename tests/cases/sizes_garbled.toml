[library]
cells = [case_pfet, "case_nfet"]
