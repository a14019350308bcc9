"""zuni-wells cell library tools."""
