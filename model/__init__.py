"""coot-pointer loop model: linear loop, noise budget and spurs."""
