[library]
cells = ["bias",
         "core"
