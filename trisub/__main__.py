from trisub.cli import main

raise SystemExit(main())
