# Substrate-tie ring corners closer than the pSD space

The detector's substrate-tie ring is built from four ptap1 strips that are joined on Metal1. The first DRC run of the layout (`signoff run signoff/detector.toml --only drc,lvs`, 2026-12-25) reported pSD.b (0.31 µm minimum pSD space) twice, at the lower corners of the ring.

The side strips started 0.3 µm above the bottom strip and ended 0.3 µm below the top strip. Each ptap1 draws its pSD 0.03 µm beyond its Activ, so the pSD of two strips came within 0.24 µm at each corner.

The gaps between strips are now 0.6 µm, which leaves 0.54 µm of pSD space. The Metal1 of each side strip runs across the gaps onto the bottom and top strips, so the ring is still one VSS net. The next run reported no pSD.b error.
