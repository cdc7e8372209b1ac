[library]
cells = [
    "case_nfet",
    "case_pfet",
]
