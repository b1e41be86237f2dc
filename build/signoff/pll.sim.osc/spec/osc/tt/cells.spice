* The cells of bench osc