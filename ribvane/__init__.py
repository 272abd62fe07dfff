"""Ribvane: trimmed class-AB output buffer; the production trim procedure is ribvane.trim."""
