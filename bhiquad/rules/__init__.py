# Own layout rules
