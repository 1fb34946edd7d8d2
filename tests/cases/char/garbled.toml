kind = "cells
[[corner]]
