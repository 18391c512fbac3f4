"""clepipe: measurement code for the benches and the production trim procedure.

measure -- cut-off, attenuation, input-referred noise, coherent tones, IIP3.
trim    -- the 5-bit production cut-off trim at 27 C, 1.8 V.
"""
