"""Magic layouts written from sizing records."""
