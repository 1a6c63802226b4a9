# Layout checks
