"""Ribvane: trimmed class-AB output buffer; the production trim procedure is ribvane.trim, the
two-stage small-signal model of the follower loop ribvane.smallsignal."""
