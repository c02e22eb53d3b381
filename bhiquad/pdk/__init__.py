# Process kits
