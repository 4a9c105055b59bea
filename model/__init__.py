"""coot-pointer loop model: block figures, SV model runs, linear loop, noise budget and spurs."""
