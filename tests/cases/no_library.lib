/* Test case: a comment and no library group. */
